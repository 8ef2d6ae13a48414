import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kotlane.measure import MeasureError
from kotlane.spacing import (
    NotBracketed,
    at_period,
    delay_step,
    figures,
    line_point,
    next_control,
    read_edges,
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
    points = [(0.7, *line_point(edges_for(errors_pct, 1.03), 1)),
              (0.9, *line_point(edges_for(errors_pct, 0.99), 1))]
    vc, pairs = at_period(points, PERIOD)
    assert vc == pytest.approx(0.85, abs=1e-9)
    return pairs, figures(pairs, PERIOD)


# KNOWN RUNS
# Two files at vc 0.80 and 0.86 with the line at 1.02 T and 0.98 T. Half way, at
# vc 0.83, the pairs hold +6, -2, +1, 0, -1, +3, -4 % and the wrap -3 %.

def test_known_runs_give_known_figures():
    points = []
    for name, vc in (("spacing_slow.txt", 0.80), ("spacing_fast.txt", 0.86)):
        edges = read_edges(CASES / name, VDD, STOP)
        points.append((vc, *line_point(edges, 2)))
    assert points[0][1] == pytest.approx(1.02 * PERIOD, abs=1e-16)
    assert points[1][1] == pytest.approx(0.98 * PERIOD, abs=1e-16)

    vc, pairs = at_period(points, PERIOD)
    assert vc == pytest.approx(0.83, abs=1e-6)
    errors = (pairs / NOMINAL - 1) * 100
    np.testing.assert_allclose(errors, [6, -2, 1, 0, -1, 3, -4, -3], atol=1e-4)

    result = figures(pairs, PERIOD)
    assert result["error_pct"] == pytest.approx(6.0, abs=1e-4)
    assert result["sigma_pct"] == pytest.approx(math.sqrt(76 / 8), abs=1e-4)
    assert result["worst_pair"] == 1


def test_steady_run_has_no_delay_step():
    edges = read_edges(CASES / "spacing_slow.txt", VDD, STOP)
    assert abs(delay_step(edges, 2)) < 1e-15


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
        line_point(edges, 1)


def test_missing_edge_fails():
    edges = read_edges(CASES / "spacing_missing_edge.txt", VDD, STOP)
    with pytest.raises(MeasureError, match="tap5"):
        line_point(edges, 2)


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


# BRACKETING T

def test_unbracketed_runs_fail():
    points = [(0.7, *line_point(edges_for([0] * 7, 1.06), 1)),
              (0.8, *line_point(edges_for([0] * 7, 1.04), 1))]
    with pytest.raises(NotBracketed):
        at_period(points, PERIOD)


def test_next_control_goes_past_the_period():
    slow = [(0.7, *line_point(edges_for([0] * 7, 1.06), 1)),
            (0.8, *line_point(edges_for([0] * 7, 1.04), 1))]
    assert next_control(slow, PERIOD, 0.05) == pytest.approx(1.1, abs=1e-9)
    fast = [(0.7, *line_point(edges_for([0] * 7, 0.96), 1)),
            (0.8, *line_point(edges_for([0] * 7, 0.94), 1))]
    assert next_control(fast, PERIOD, 0.05) == pytest.approx(0.4, abs=1e-9)
    near = [(0.7, *line_point(edges_for([0] * 7, 1.06), 1)),
            (0.8, *line_point(edges_for([0] * 7, 1.001), 1))]
    assert next_control(near, PERIOD, 0.05) == pytest.approx(0.85, abs=1e-9)


def test_delay_rising_with_vc_fails():
    points = [(0.7, *line_point(edges_for([0] * 7, 0.98), 1)),
              (0.8, *line_point(edges_for([0] * 7, 1.02), 1))]
    with pytest.raises(MeasureError, match="does not fall"):
        at_period(points, PERIOD)


# BAND TABLE

def test_band_table_holds_t_over_8():
    for corner in ("ss", "ss_cold"):
        band, vc_first = bench.choose_band(corner, PERIOD)
        assert band in range(4)
        assert 0.5 < vc_first < 1.3


def test_band_that_misses_t_is_refused(monkeypatch):
    monkeypatch.setitem(bench.BANDS, "ss", (1, 224.4, 1.207, 300.0, 0.566, 0.9))
    with pytest.raises(MeasureError, match="does not hold"):
        bench.choose_band("ss", PERIOD)
    with pytest.raises(MeasureError, match="no band"):
        bench.choose_band("tt", PERIOD)
