from pathlib import Path

import pytest

from kotlane import fit, loop
from kotlane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
WINDOW = {"early": 92.58, "late": 90.23}


class Recorder:
    """Stands in for fit.Runner: composes each deck as the runner would and answers with the
    logs in turn."""

    def __init__(self, *logs):
        self.logs = [(CASES / log).read_text() for log in logs]
        self.decks = []

    def run(self, part, template, values=None, replace=None, includes=0):
        self.decks.append(fit.Runner.compose(template, values, replace))
        return self.logs[len(self.decks) - 1]


def test_window_at_vdd_runs_the_deck_as_it_stands():
    runner = Recorder("fit_window.log")
    assert fit.window(runner) == WINDOW
    assert runner.decks == [(fit.DECKS / "window.sp").read_text()]


def test_window_at_a_stepped_supply_sets_every_source():
    runner = Recorder("fit_window.log")
    fit.window(runner, 1.71, part="window_step")
    deck = runner.decks[0]
    assert ".param supply = 1.7100\n" in deck and "Vsup vdd 0 {supply}\n" in deck
    assert "{vdd}" not in deck.split(".param supply")[1]


def test_bracket_around_a_known_window_lies_on_the_full_grid():
    runner = Recorder("fit_window.log")
    assert fit.window(runner, 1.71, WINDOW, "window_step") == WINDOW
    deck = runner.decks[0]
    # 92.58 and 90.23 ps lie nearest grid steps 40 and 38 of 2.34375 ps.
    assert "set early_inside = -75.00000e-12\n" in deck and "set early_outside = -112.50000e-12\n" in deck
    assert "set late_inside = 70.31250e-12\n" in deck and "set late_outside = 107.81250e-12\n" in deck
    assert "set halvings = 4\n" in deck and ".param supply = 1.7100\n" in deck


def test_bracket_ends_as_narrow_as_the_full_bisection():
    assert fit.WINDOW_STEPS * fit.WINDOW_GRID_PS / 2 ** (fit.WINDOW_STEPS.bit_length() - 1) \
        == pytest.approx(300 / 2 ** 7)


def test_edge_outside_the_bracket_takes_the_full_bracket():
    runner = Recorder("fit_window_unbracketed.log", "fit_window.log")
    assert fit.window(runner, 1.71, WINDOW, "window_step") == WINDOW
    assert "set halvings = 7\n" in runner.decks[1] and ".param supply = 1.7100\n" in runner.decks[1]


@pytest.mark.parametrize("near", [{"early": 92.58}, {"early": -20.0, "late": 90.0}, {"early": 92.58, "late": "90"},
                                  {"early": 92.58, "late": 300.0}, [92.58, 90.23]])
def test_bracket_needs_both_edges_of_a_window(near):
    with pytest.raises(MeasureError):
        fit.window(Recorder("fit_window.log"), 1.71, near)


def test_supply_in_millivolts_is_refused():
    with pytest.raises(MeasureError, match="volts"):
        fit.window(Recorder("fit_window.log"), 1710)


@pytest.mark.parametrize("log", ["fit_window_unbracketed.log", "fit_window_truncated.log"])
def test_stepped_window_without_both_edges_fails(log):
    with pytest.raises(MeasureError):
        fit.window(Recorder(log, log), 1.71, WINDOW, "window_step")
    with pytest.raises(MeasureError):
        fit.window(Recorder(log), 1.71)


def test_stepped_window_is_taken_at_the_loop_bench_step():
    assert fit.STEPPED_SUPPLY == pytest.approx(1 + loop.SUPPLY_STEP)


@pytest.mark.parametrize("share, factor", [(0.95, 1 / 0.95 ** 2), (1.05, 1 / 1.05 ** 2)])
def test_window_near_a_stepped_supply_follows_the_square_law(share, factor):
    assert fit.window_near(WINDOW, share) == pytest.approx({side: edge * factor for side, edge in WINDOW.items()})


@pytest.mark.parametrize("share", [-0.05, 95.0])
def test_window_near_needs_a_share_of_vdd(share):
    with pytest.raises(MeasureError):
        fit.window_near(WINDOW, share)
