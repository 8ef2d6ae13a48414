import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kotlane.measure import MeasureError
from kotlane.spacing import (
    NotBracketed,
    control_in,
    delay_step,
    figures,
    line_point,
    read_edges,
    read_run,
    to_period,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("spacing_bench", ROOT / "benches" / "spacing.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
PERIOD = 1.0 / 600e6
NOMINAL = PERIOD / 8
STOP = 5 * PERIOD


def edges_for(errors_pct, scale, cycles=4):
    """Edges of a line running at scale times T, with the given errors of pairs 1 to 7.

    The line and tap delays scale together, so at scale 1 the pairs hold exactly
    the given errors and the wrap holds minus their sum.
    """
    offsets = np.cumsum([0.0] + [error / 100 * NOMINAL for error in errors_pct])
    n0 = 0.5e-9 + np.arange(cycles) * PERIOD
    edges = {"n0": n0, "n8": n0 + scale * PERIOD}
    for k in range(1, 9):
        edges[f"tap{k}"] = n0 + scale * k * NOMINAL + offsets[k - 1]
    return edges


def figures_for(errors_pct):
    points = [(0.7, *line_point(edges_for(errors_pct, 1.03), 1, PERIOD)),
              (0.9, *line_point(edges_for(errors_pct, 0.99), 1, PERIOD))]
    vc, pairs, _ = to_period(points, PERIOD, 0.01)
    assert vc == pytest.approx(0.85, abs=1e-9)
    return pairs, figures(pairs, PERIOD)


# KNOWN RUNS
# Two files at vc 0.80 and 0.86 with the line at 1.02 T and 0.98 T. Half way, at
# vc 0.83, the pairs hold +6, -2, +1, 0, -1, +3, -4 % and the wrap -3 %.

def test_known_runs_give_known_figures():
    points = []
    for name, vc in (("spacing_slow.txt", 0.80), ("spacing_fast.txt", 0.86)):
        edges = read_edges(CASES / name, VDD, STOP)
        points.append((vc, *line_point(edges, 2, PERIOD)))
    assert points[0][1] == pytest.approx(1.02 * PERIOD, abs=1e-16)
    assert points[1][1] == pytest.approx(0.98 * PERIOD, abs=1e-16)

    vc, pairs, slope = to_period(points, PERIOD, 0.01)
    assert vc == pytest.approx(0.83, abs=1e-6)
    assert slope == pytest.approx(-0.04 * PERIOD / 0.06, rel=1e-6)
    errors = (pairs / NOMINAL - 1) * 100
    np.testing.assert_allclose(errors, [6, -2, 1, 0, -1, 3, -4, -3], atol=1e-4)

    result = figures(pairs, PERIOD)
    assert result["error_pct"] == pytest.approx(6.0, abs=1e-4)
    assert result["sigma_pct"] == pytest.approx(math.sqrt(76 / 8), abs=1e-4)
    assert result["worst_pair"] == 1


def test_steady_run_has_no_delay_step():
    edges = read_edges(CASES / "spacing_slow.txt", VDD, STOP)
    assert abs(delay_step(edges, 2, PERIOD)) < 1e-15


def test_delay_step_keeps_its_sign():
    n0 = 0.5e-9 + np.arange(4) * PERIOD
    growing = {"n0": n0, "n8": n0 + PERIOD + np.arange(4) * 2e-12}
    shrinking = {"n0": n0, "n8": n0 + PERIOD - np.arange(4) * 3e-12}
    assert delay_step(growing, 2, PERIOD) == pytest.approx(2e-12, abs=1e-16)
    assert delay_step(shrinking, 2, PERIOD) == pytest.approx(-3e-12, abs=1e-16)


# RUNS THAT START FROM SAVED VOLTAGES
# The edge before the first n0 edge is still in the line at the start, so the last
# taps and n8 see it first.

def with_edge_in_flight(edges, scale):
    early = dict(edges)
    previous = edges["n0"][0] - PERIOD
    early["n8"] = np.concatenate([[previous + scale * PERIOD], edges["n8"]])
    for k in (7, 8):
        net = f"tap{k}"
        early[net] = np.concatenate([[edges[net][0] - PERIOD], edges[net]])
    return early


def test_edge_in_flight_is_left_out():
    errors = [3, -1, 2, 0, -2, 1, -4]
    for scale in (1.03, 0.97):
        plain = edges_for(errors, scale)
        early = with_edge_in_flight(plain, scale)
        assert early["n8"][0] > early["n0"][0] - 0.1 * PERIOD
        delay, pairs = line_point(early, 0, PERIOD)
        assert delay == pytest.approx(scale * PERIOD, abs=1e-16)
        np.testing.assert_allclose(pairs, line_point(plain, 0, PERIOD)[1], atol=1e-16)
        assert delay_step(early, 1, PERIOD) == pytest.approx(0.0, abs=1e-16)


def test_two_edges_in_a_window_fail():
    edges = edges_for([0] * 7, 1.0)
    edges["tap4"] = np.sort(np.concatenate([edges["tap4"], [edges["tap4"][1] + 20e-12]]))
    with pytest.raises(MeasureError, match="tap4 has 2 rising edges"):
        line_point(edges, 1, PERIOD)


# ORDER OF THE WORST PAIR

def test_worst_pair_first():
    pairs, result = figures_for([7, -1, -1, -1, -1, -1, -1])
    assert result["error_pct"] == pytest.approx(7.0, abs=1e-6)
    assert result["sigma_pct"] == pytest.approx(math.sqrt(7.0), abs=1e-6)
    assert result["worst_pair"] == 1
    assert pairs[0] > NOMINAL


def test_worst_pair_last():
    pairs, result = figures_for([1, 1, 1, 1, 1, 1, -7])
    assert result["error_pct"] == pytest.approx(7.0, abs=1e-6)
    assert result["worst_pair"] == 7
    assert pairs[6] < NOMINAL
    assert (pairs[7] / NOMINAL - 1) * 100 == pytest.approx(1.0, abs=1e-6)


def test_wrap_is_worst():
    pairs, result = figures_for([2, 2, 2, 2, 2, 2, 2])
    assert result["error_pct"] == pytest.approx(14.0, abs=1e-6)
    assert result["worst_pair"] == 8
    assert pairs.sum() == pytest.approx(PERIOD, abs=1e-18)


# EDGES THAT MUST FAIL

def test_swapped_taps_fail():
    edges = edges_for([1, -1, 2, -2, 0, 0, 0], 1.0)
    edges["tap3"], edges["tap4"] = edges["tap4"], edges["tap3"]
    with pytest.raises(MeasureError, match="out of order"):
        line_point(edges, 1, PERIOD)


def test_missing_edge_fails():
    edges = read_edges(CASES / "spacing_missing_edge.txt", VDD, STOP)
    with pytest.raises(MeasureError, match="tap5"):
        line_point(edges, 2, PERIOD)


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="non-numeric"):
        read_edges(CASES / "spacing_garbled.txt", VDD, STOP)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="before its stop time"):
        read_edges(CASES / "spacing_short.txt", VDD, STOP)


def test_missing_column_fails(tmp_path):
    text = (CASES / "spacing_slow.txt").read_text().replace("v(tap6)", "v(tap9)", 1)
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(MeasureError, match="v\\(tap6\\)"):
        read_edges(tmp_path / "run.txt", VDD, STOP)


def test_missing_n0_edge_fails():
    edges = edges_for([0] * 7, 1.0, cycles=2)
    with pytest.raises(MeasureError, match="n0 has 2 rising edges"):
        line_point(edges, 2, PERIOD)


# CONTROL VOLTAGE OF A RUN
# spacing_control.txt is spacing_slow.txt with vc at 0.80 V, stepped to 0.86 V at 5 ns.

def test_control_is_read_in_its_window():
    edges, control = read_run(CASES / "spacing_control.txt", VDD, STOP)
    np.testing.assert_allclose(edges["tap3"], read_edges(CASES / "spacing_slow.txt", VDD, STOP)["tap3"])
    assert control_in(control, 0.0, 4.9e-9) == pytest.approx(0.80, abs=1e-9)
    assert control_in(control, 5.1e-9, STOP) == pytest.approx(0.86, abs=1e-9)


def test_control_step_in_window_fails():
    _, control = read_run(CASES / "spacing_control.txt", VDD, STOP)
    with pytest.raises(MeasureError, match="vc moves from 0.800000 to 0.860000"):
        control_in(control, 4.0e-9, 6.0e-9)


def test_control_window_past_the_run_fails():
    _, control = read_run(CASES / "spacing_control.txt", VDD, STOP)
    with pytest.raises(MeasureError, match="no samples of vc"):
        control_in(control, 2 * STOP, 3 * STOP)


def test_run_without_control_fails():
    with pytest.raises(MeasureError, match="no column v\\(vc\\)"):
        read_run(CASES / "spacing_slow.txt", VDD, STOP)


# ONE PERIOD OF LINE DELAY

def point(vc, scale, errors=(0,) * 7):
    return (vc, *line_point(edges_for(list(errors), scale), 1, PERIOD))


def test_point_near_the_period_is_extrapolated():
    errors = [4, -2, 1, 0, -1, 3, -3]
    for points in ([point(0.80, 1.05), point(0.85, 1.004, errors)],
                   [point(0.85, 1.004, errors), point(0.80, 1.05)]):
        vc, pairs, slope = to_period(points, PERIOD, 0.01)
        assert vc == pytest.approx(0.85 + 0.05 * 0.004 / 0.046, abs=1e-9)
        assert slope == pytest.approx(-0.046 * PERIOD / 0.05, rel=1e-9)


def test_two_nearest_points_are_used():
    far, below, above = point(0.70, 1.07), point(0.84, 0.99), point(0.80, 1.01)
    for points in ([far, below, above], [above, below, far]):
        vc, _, slope = to_period(points, PERIOD, 0.01)
        assert vc == pytest.approx(0.82, abs=1e-9)
        assert slope == pytest.approx(-0.02 * PERIOD / 0.04, rel=1e-9)


def test_points_far_from_the_period_fail():
    with pytest.raises(NotBracketed):
        to_period([point(0.7, 1.06), point(0.8, 1.02)], PERIOD, 0.01)
    with pytest.raises(NotBracketed):
        to_period([point(0.9, 0.97), point(0.8, 0.985)], PERIOD, 0.01)


def test_delay_rising_with_vc_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        to_period([point(0.7, 0.98), point(0.8, 1.02)], PERIOD, 0.01)


def test_one_point_fails():
    with pytest.raises(MeasureError, match="at least two"):
        to_period([point(0.8, 1.0)], PERIOD, 0.01)


# DECK

def test_deck_takes_band_and_first_point(tmp_path, kit):
    text = bench.write_deck(tmp_path, 1, 0.851, -0.9e-9).read_text()
    assert ".param band0=1\n" in text
    assert ".param vcfirst=0.8510\n" in text
    assert ".param slope=-9.0000e-10\n" in text


def test_deck_counts_match_the_script():
    text = bench.DECK.read_text()
    assert f"let fine = {bench.FINE}*tref + {bench.LEAD * 1e9:g}n\n" in text
    assert f"let tstop = {bench.STOP}*tref + {bench.LEAD * 1e9:g}n\n" in text
    assert text.count(f"rise={bench.EDGE + 1}\n") == 6
    assert f"gt {bench.NEAR}*tref\n" in text
    assert f"pulse(0 {{vdd}} {bench.LEAD * 1e9:g}n " in text


def test_every_fine_part_restores_the_tolerance():
    lines = bench.DECK.read_text().splitlines()
    coarse = [k for k, line in enumerate(lines) if line == "set nostepsizelimit"]
    fine = [k for k, line in enumerate(lines) if line == "unset nostepsizelimit"]
    assert len(coarse) == len(fine) == 3
    assert all(lines[k + 1] == "option reltol=0.005" for k in coarse)
    assert all(lines[k + 1] == "option reltol=0.001" for k in fine)


# BAND TABLE

def test_band_table_holds_t_over_8():
    for corner in ("ss", "ss_cold"):
        band, vc_first, slope = bench.choose_band(corner, PERIOD)
        assert band in range(4)
        assert 0.5 < vc_first < 1.3
        assert -2e-9 < slope < -0.5e-9


def test_band_that_misses_t_is_refused(monkeypatch):
    monkeypatch.setitem(bench.BANDS, "ss", (1, 224.4, 1.207, 300.0, 0.566, 0.9, -900.0))
    with pytest.raises(MeasureError, match="does not hold"):
        bench.choose_band("ss", PERIOD)
    monkeypatch.setitem(bench.BANDS, "ss", (0, 178.0, 1.208, 249.1, 0.565, 0.851, 900.0))
    with pytest.raises(MeasureError, match="must be negative"):
        bench.choose_band("ss", PERIOD)
    with pytest.raises(MeasureError, match="no band"):
        bench.choose_band("tt", PERIOD)
