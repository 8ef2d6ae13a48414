import importlib.util
from pathlib import Path

import pytest

from kotlane import flow
from kotlane.flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def text(name):
    return (CASES / name).read_text()


def sessions():
    return {corner: flow.parse_session(text(f"flow_timing_{corner}.txt"), corner)
            for corner in flow.CORNERS}


# TIMING SESSIONS

def test_sessions_give_known_slacks():
    found = sessions()
    assert found["slow"] == {"setup_ns": -0.0787, "hold_ns": 0.3363, "violations": 0}
    assert found["fast"] == {"setup_ns": 2.0960, "hold_ns": 0.1284, "violations": 0}


def test_worst_setup_at_slow_and_hold_at_fast():
    figures = flow.worst(sessions())
    assert figures["setup_ns"] == (-0.0787, "slow")
    assert figures["hold_ns"] == (0.1284, "fast")
    assert figures["violations"] == 0


def test_worst_follows_the_values_when_the_corners_swap():
    found = sessions()
    figures = flow.worst({"slow": found["fast"], "fast": found["slow"]})
    assert figures["setup_ns"] == (-0.0787, "fast")
    assert figures["hold_ns"] == (0.1284, "slow")


def test_violations_are_counted_and_must_agree():
    marked = text("flow_timing_slow.txt").replace("violations = 0", "violations = 152")
    assert flow.parse_session(marked, "slow")["violations"] == 152
    found = sessions()
    found["slow"] = flow.parse_session(marked, "slow")
    with pytest.raises(FlowError, match="different DRC markers"):
        flow.worst(found)


@pytest.mark.parametrize("name, corner, message", [
    ("flow_timing_no_hold.txt", "slow", "printed no hold_ns"),
    ("flow_timing_garbled.txt", "slow", "setup_ns is not a number"),
    ("flow_timing_unconstrained.txt", "fast", "no path was constrained"),
    ("flow_timing_fast.txt", "slow", "timed 'fast'"),
])
def test_broken_session_is_refused(name, corner, message):
    with pytest.raises(FlowError, match=message):
        flow.parse_session(text(name), corner)


def test_repeated_or_fractional_figures_are_refused():
    slow = text("flow_timing_slow.txt")
    with pytest.raises(FlowError, match="printed twice"):
        flow.parse_session(slow + "hold_ns = 0.5\n", "slow")
    with pytest.raises(FlowError, match="not a count"):
        flow.parse_session(slow.replace("violations = 0", "violations = 0.5"), "slow")
    with pytest.raises(FlowError, match="not finite"):
        flow.parse_session(slow.replace("hold_ns = 0.3363", "hold_ns = nan"), "slow")


def test_missing_corner_session_is_refused():
    with pytest.raises(FlowError, match="no timing session for fast"):
        flow.worst({"slow": sessions()["slow"]})


# POWER

def test_power_gives_known_totals_and_the_higher_corner():
    totals = flow.parse_power(text("flow_finish_power.txt"))
    assert totals == {"slow": 2.35e-3, "fast": 3.43e-3}
    assert flow.highest_power(totals) == (3.43e-3, "fast")


def test_highest_power_follows_the_values_when_the_corners_swap():
    swapped = (text("flow_finish_power.txt").replace("Corner: slow", "Corner: other")
               .replace("Corner: fast", "Corner: slow").replace("Corner: other", "Corner: fast"))
    totals = flow.parse_power(swapped)
    assert totals == {"slow": 3.43e-3, "fast": 2.35e-3}
    assert flow.highest_power(totals) == (3.43e-3, "slow")


@pytest.mark.parametrize("report, message", [
    (lambda: text("flow_finish_no_power.txt"), "0 sections"),
    (lambda: text("flow_finish_power_garbled.txt"), "fast power is not a number"),
    (lambda: text("flow_finish_power.txt").replace("Corner: fast", "Corner: typical"),
     "no power table for corner fast"),
    (lambda: text("flow_finish_power.txt").replace("3.43e-03 100.0%", "6.86e-03 100.0%"),
     "do not add up"),
])
def test_broken_power_report_is_refused(report, message):
    with pytest.raises(FlowError, match=message):
        flow.parse_power(report())


# METRICS

def test_logic_size_leaves_out_tap_cells():
    cells, area = flow.logic_size(text("flow_report_metrics.txt"))
    assert cells == 1031 - 211
    assert area == pytest.approx(9576.68 - 264.003)


def test_router_violations_known_answer():
    metrics = text("flow_route_metrics.txt")
    assert flow.router_violations(metrics) == 0
    marked = metrics.replace('"detailedroute__route__drc_errors": 0,', '"detailedroute__route__drc_errors": 7,')
    assert flow.router_violations(marked) == 7


def test_repeated_or_missing_metric_is_refused():
    metrics = text("flow_report_metrics.txt")
    with pytest.raises(FlowError, match="2 times"):
        flow.read_metrics(metrics, ["finish__design__instance__area"])
    without = "\n".join(line for line in metrics.splitlines() if flow.TAP_CELLS not in line)
    with pytest.raises(FlowError, match="0 times"):
        flow.logic_size(without)
    with pytest.raises(FlowError, match="not JSON"):
        flow.router_violations(text("flow_route_metrics.txt")[:-20])


# FIGURES

def test_summary_prints_known_figures():
    totals = flow.parse_power(text("flow_finish_power.txt"))
    operating = flow.parse_operating_power(text("flow_power_tt.txt"))
    lines = flow.summary(sessions(), totals, 820, 9312.677, 231.14, operating)
    assert lines[0] == "worst setup at slow, worst hold at fast, highest power at fast"
    figures = dict(line.split(" = ") for line in lines[1:])
    assert figures == {
        "violations": "0",
        "setup_slow_ns": "-0.0787", "hold_slow_ns": "0.3363",
        "setup_fast_ns": "2.0960", "hold_fast_ns": "0.1284",
        "setup_ns": "-0.0787", "hold_ns": "0.1284",
        "cells": "820", "area_um2": "9312.7",
        "power_slow_mw": "2.3500", "power_fast_mw": "3.4300", "power_mw": "3.4300",
        "power_tt_cfg10_mw": "0.7165", "power_tt_cfg200_mw": "2.0925",
        "cpu_flow_s": "231.1",
    }


def test_operating_power_known_missing_and_garbled():
    assert flow.parse_operating_power(text("flow_power_tt.txt")) == {"power_tt_cfg10_mw": 0.7165,
                                                                     "power_tt_cfg200_mw": 2.0925}
    with pytest.raises(FlowError, match="not a number"):
        flow.parse_operating_power(text("flow_power_tt_garbled.txt"))
    with pytest.raises(FlowError, match="printed no power_tt_cfg200_mw"):
        flow.parse_operating_power(text("flow_power_tt.txt").replace("power_tt_cfg200_mw", "other"))
    with pytest.raises(FlowError, match="printed twice"):
        flow.parse_operating_power(text("flow_power_tt.txt") + "power_tt_cfg10_mw = 0.7\n")


# RUNNER

def test_runner_needs_the_flow(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(FlowError, match="Makefile"):
        bench.main()
