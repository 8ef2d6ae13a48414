from pathlib import Path

import numpy as np
import pytest

from kotlane import fit, model, running
from kotlane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12
PERIOD = 1.6 * NS / 0.96
START = 0.8 * NS


def running_wave(delays, period=PERIOD, high0=0.4, high8=0.3, edges=None, slew=20 * PS):
    """n0 running at period, and n8 rising delays[k] after n0 edge k, as piecewise-linear samples.

    n8 stays high for a shorter share of the period than n0, so a falling edge taken for a
    rising one moves every delay.
    """
    edges = edges or len(delays) + 2

    def corners(rises, share):
        points = [(0.0, 0.0)]
        for rise in rises:
            points += [(rise - slew / 2, 0.0), (rise + slew / 2, 1.8),
                       (rise + share * period - slew / 2, 1.8), (rise + share * period + slew / 2, 0.0)]
        return points

    n0 = corners([START + k * period for k in range(edges)], high0)
    n8 = corners([START + k * period + delay for k, delay in enumerate(delays)], high8)
    t = np.unique(np.array([point[0] for point in n0 + n8] + [START + (edges + 1) * period]))
    return (t, np.interp(t, *zip(*n0)), np.interp(t, *zip(*n8)))


# SETTLED DELAY

def test_known_running_file_gives_the_settled_cell_delay():
    delay, delays = fit.settled_cell_ps(CASES / "fit_running_known.txt", 0.9, 200.0)
    assert delay == pytest.approx(200.0, abs=1e-6)
    assert delays == pytest.approx([196.0, 196.0, 204.0, 201.2, 200.0, 200.0, 200.0], abs=1e-6)


def test_settled_delay_is_the_first_quiet_trio_from_the_third_edge():
    # The first two edges agree, but they carry the DC state and never count.
    delays = np.array([1.5, 1.5, 1.5008, 1.6, 1.62, 1.61, 1.6104, 1.6102, 1.6101, 1.6100]) * NS
    delay, measured = fit.settled_delay(*running_wave(delays), 0.9, 1.6 * NS)
    assert measured == pytest.approx(delays, abs=1e-15)
    assert delay == pytest.approx(np.mean(delays[5:8]), abs=1e-15)


def test_settled_delay_catches_a_factor_of_two_and_an_edge_off_by_one():
    delays = np.full(8, 1.6 * NS)
    t, n0, n8 = running_wave(delays)
    assert fit.settled_delay(t, n0, n8, 0.9, 1.6 * NS)[0] == pytest.approx(1.6 * NS, abs=1e-15)
    with pytest.raises(MeasureError, match="edge 0 takes 1600.0 ps against 800.0 ps"):
        fit.settled_delay(t, n0, n8, 0.9, 0.8 * NS)

    # n8 edge k from n0 edge k + 1, as when the first pulse is swallowed
    late = np.full(8, PERIOD + 1.6 * NS)
    with pytest.raises(MeasureError, match="a pulse was lost"):
        fit.settled_delay(*running_wave(late), 0.9, 1.6 * NS)


def test_settled_delay_takes_rising_edges_only():
    # n8 falls 0.1 periods sooner after its rise than n0 does, so falling edges would give 1.43 ns.
    t, n0, n8 = running_wave(np.full(8, 1.6 * NS))
    assert fit.settled_delay(t, n0, n8, 0.9, 1.6 * NS)[0] == pytest.approx(1.6 * NS, abs=1e-15)
    t, n0, n8 = running_wave(np.full(8, 1.6 * NS), high0=0.3, high8=0.4)
    assert fit.settled_delay(t, n0, n8, 0.9, 1.6 * NS)[0] == pytest.approx(1.6 * NS, abs=1e-15)


def test_ringing_line_fails():
    ring = 1.6 * NS * (1 + 0.004 * np.cos(np.arange(20) * np.pi / 2))
    with pytest.raises(MeasureError, match="did not settle in 20 edges"):
        fit.settled_delay(*running_wave(ring), 0.9, 1.6 * NS)


def test_swallowed_pulse_fails():
    # The fifth pulse is lost, so n8 edges 4 on pair with the n0 edge before their own.
    delays = [1.6 * NS] * 4 + [1.6 * NS + PERIOD] * 6
    with pytest.raises(MeasureError, match="edge 4 takes"):
        fit.settled_delay(*running_wave(delays), 0.9, 1.6 * NS)


def test_line_that_never_arrives_or_starts_high_fails():
    t, n0, n8 = running_wave([1.6 * NS] * 6)
    with pytest.raises(MeasureError, match="no rise crossing"):
        fit.settled_delay(t, n0, np.zeros_like(t), 0.9, 1.6 * NS)
    with pytest.raises(MeasureError, match="does not start low"):
        fit.settled_delay(t, n0, n8 + 1.0, 0.9, 1.6 * NS)


@pytest.mark.parametrize("name, message", [
    ("fit_running_garbled.txt", "line 31 has 2 fields"),
    ("fit_running_missing.txt", "no such file"),
    ("fit_line_known.txt", "did not settle in 1 edges"),
])
def test_broken_running_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        fit.settled_cell_ps(CASES / name, 0.9, 200.0)


# TABLE CORRECTION

def test_running_period_follows_the_dc_delay_down_to_600_mhz():
    assert fit.running_period(400.0) == pytest.approx(3.2 * NS)
    assert fit.running_period(150.0) == pytest.approx(1 / 600e6)


def test_ratio_is_linear_in_vc_and_in_band_index():
    ratios = {(0, 0.7): 1.01, (0, 1.15): 1.00, (3, 0.85): 0.96, (3, 1.3): 0.945}
    assert fit.ratio_at(ratios, 0, 0.925) == pytest.approx(1.005)
    assert fit.ratio_at(ratios, 3, 1.0) == pytest.approx(0.955)
    # band 1 is a third of the way from band 0 to band 3, whichever band holds the larger ratio
    assert fit.ratio_at(ratios, 1, 1.0) == pytest.approx((2 * (1.01 - 0.3 / 0.45 * 0.01) + 0.955) / 3)
    swapped = {(0, 0.7): 0.96, (0, 1.15): 0.95, (3, 0.85): 1.01, (3, 1.3): 1.0}
    assert fit.ratio_at(swapped, 2, 1.0) == pytest.approx((0.96 - 0.3 / 0.45 * 0.01 + 2 * (1.01 - 0.15 / 0.45 * 0.01)) / 3)


def test_ratio_outside_the_measured_bands_or_from_one_point_fails():
    with pytest.raises(MeasureError, match="outside the measured bands"):
        fit.ratio_at({(0, 0.7): 1.0, (0, 1.15): 1.0, (2, 0.7): 1.0, (2, 1.15): 1.0}, 3, 1.0)
    with pytest.raises(MeasureError, match="band 3 has 1 running points"):
        fit.ratio_at({(0, 0.7): 1.0, (0, 1.15): 1.0, (3, 0.85): 0.9}, 1, 1.0)


class Composed(Exception):
    pass


class DryRunner(fit.Runner):
    def run(self, part, template, values=None, replace=None, includes=0):
        self.text = self.compose(template, values, replace)
        raise Composed


def test_running_deck_takes_the_points(tmp_path):
    runner = DryRunner(tmp_path)
    with pytest.raises(Composed):
        fit.running_line(runner, "table_error", 1.8, [(1, 1.01234567, 1 / 600e6, 208.3), (2, 0.7, 1 / 300e6, 416.7)])
    assert "compose point_band values 1 2 0\n" in runner.text
    assert "compose point_vc values 1.012346 0.700000 0.9\n" in runner.text
    assert "compose point_period values 1.666667e-09 3.333333e-09 1.6667e-9\n" in runner.text
    assert "wrdata table_error_{$point}.txt v(n0) v(n8)\n" in runner.text
    assert f".param tmax={fit.TMAX_TABLE}\n" in runner.text


def test_running_deck_settles_by_the_fit_rule():
    deck = (fit.DECKS / "running.sp").read_text()
    tolerance = [line.split("=")[1] for line in deck.splitlines() if line.startswith("let tolerance =")]
    assert [float(value) for value in tolerance] == [fit.SETTLE_TOLERANCE]
    assert f"if counted >= {fit.SETTLE_FIRST_EDGE + 3}\n" in deck
    for band, vc in fit.RUNNING_POINTS:
        assert vc in fit.LINE_VC and 0 <= band < fit.BANDS


# TABLE ERROR

def test_error_figures_are_signed_and_the_row_takes_the_larger_magnitude():
    points = [(600e6, 1, 1.0148), (300e6, 2, 0.7131)]
    # 1 % long at 600 MHz, 0.5 % short at 300 MHz
    figures = running.error_figures(points, [1.01e12 / 600e6 / 8, 0.995e12 / 300e6 / 8])
    assert figures["table_error600_pct"] == pytest.approx(1.0)
    assert figures["table_error300_pct"] == pytest.approx(-0.5)
    assert figures["table_error600_ps"] == pytest.approx(16.667, abs=1e-3)
    assert figures["table_error_pct"] == pytest.approx(1.0)
    assert (figures["table_error600_band"], figures["table_error300_vc"]) == (1, 0.7131)
    figures = running.error_figures(points, [0.995e12 / 600e6 / 8, 1.01e12 / 300e6 / 8])
    assert figures["table_error_pct"] == pytest.approx(1.0)
    assert figures["table_error600_pct"] == pytest.approx(-0.5)


def test_lock_points_follow_the_search_rules_and_the_cubic():
    params = model.load_params(CASES / "model_params_tt.json")
    fits = model.fit_bands(params)
    for fref, band, vc in running.lock_points(params):
        assert band == model.search_band(params, fref).band
        assert float(fits[band].line_delay(vc)) == pytest.approx(1 / fref, rel=1e-9)


def test_lock_point_out_of_reach_fails():
    params = model.load_params(CASES / "model_params_tt.json")
    with pytest.raises(MeasureError):
        running.lock_points(params, references=(2e9,))
