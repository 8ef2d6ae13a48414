import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def parse(name, case):
    return logic.parse_log((CASES / name).read_text(), case)


def params():
    return json.loads((CASES / "model_params_tt.json").read_text())


# KNOWN LOGS

def test_passing_case_with_its_counts():
    verdict = parse("logic_clean.log", "reference_stop")
    assert verdict.passed
    assert verdict.reason == ""
    assert verdict.notes == {"lock_ctl_cycles": 44, "unlock_cfg_cycles": 502, "relock_ctl_cycles": 45}


def test_failing_case_keeps_its_reason():
    verdict = parse("logic_fail.log", "step_300_600")
    assert not verdict.passed
    assert verdict.reason == "lock held 64 control cycles after the step to 600 MHz"
    assert verdict.notes == {"lock_ctl_cycles": 56, "unlock_ctl_cycles": 64}


# BROKEN LOGS

@pytest.mark.parametrize("name, case, message", [
    ("logic_silent.log", "restarts", "no verdict"),
    ("logic_garbled.log", "lock_450", "not understood"),
    ("logic_clean.log", "lock_300", "from case reference_stop"),
])
def test_broken_log_is_refused(name, case, message):
    with pytest.raises(logic.LogicError, match=message):
        parse(name, case)


@pytest.mark.parametrize("text, message", [
    ("case lock_300 pass\ncase lock_300 pass\n", "follows the verdict"),
    ("case lock_300 pass\ncase lock_300 lock_ctl_cycles = 3\n", "follows the verdict"),
    ("case lock_300 a = 1\ncase lock_300 a = 2\ncase lock_300 pass\n", "twice"),
    ("case lock_300 fail:\n", "not understood"),
    ("case lock_300 fail\n", "not understood"),
    ("", "no verdict"),
])
def test_inconsistent_lines_are_refused(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_log(text, "lock_300")


# DECK PIECES

def test_bench_pins_most_significant_first():
    # Case 6 (0110) and band 1 (01): expected band, then case number, each MSB first
    text = logic.BenchPins(Path("bench.so"), 6, 1, 100e6).text(1.8, 1e-9)
    pins = text.split("abench [", 1)[1].split("]", 1)[0].split()
    assert pins[:6] == ["zero", "one", "zero", "one", "one", "zero"]
    assert pins[-2:] == ["cfg_clk", "clk_ctl"]
    outputs = text.split("+ [", 1)[1].split("]", 1)[0].split()
    assert outputs[2:8] == ["drift", "sel3", "sel2", "sel1", "sel0", "fail"]
    assert "pulse(0 1.8 0 10p 10p 4.99e-09 1e-08)" in text


def test_reference_table_maps_each_code():
    text = logic.Reference({0: 0.0, 2: 300e6, 4: 600e6}, 600e6).text(1.8)
    table = text.split("bfreq_set freq_set 0 v={pwl(", 1)[1].split(")}", 1)[0]
    values = [float(value) for value in table.split(",")[1:]]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs == [(-0.4, 0), (0.4, 0), (1.6, 0.3), (2.4, 0.3), (3.6, 0.6), (4.4, 0.6)]


def test_reference_select_weights_four_bits():
    text = logic.Reference({0: 0.0, 9: 420e6}, 420e6).text(1.8)
    assert "aselect [sel0 sel1 sel2 sel3 drift] [sel0_a sel1_a sel2_a sel3_a drift_a] select_dac" in text
    assert "pwl(1*v(sel0_a) + 2*v(sel1_a) + 4*v(sel2_a) + 8*v(sel3_a), " in text
    assert "8.6, 0.42, 9.4, 0.42" in text


def test_case_tables_take_the_search_edge_step(tmp_path):
    select = {**logic.SELECT}
    logic.write_case(tmp_path, params(), logic.CASES[0], tmp_path / "bench.so", select, logic.TRIP_MISMATCH)
    text = (tmp_path / "tables.sp").read_text()
    assert ".model line vcdl_line( vdd=1.8 fine_step=1e-12 " in text
    assert ".model reference_clock phase_clock( vdd=1.8 fine_step=1e-12)" in text


# ABOVE-RANGE REFERENCE

def test_above_range_reference_from_the_fit():
    # Band 0 holds 900 MHz at 1.243 V and 950 MHz at 1.353 V, just over 1.30 V + 50 mV
    assert logic.above_range_frequency(params()) == pytest.approx(950e6)


def test_above_range_reference_is_750_for_a_slow_band_0():
    slow = params()
    slow["bands"][0]["cell_ps"] = [2 * value for value in slow["bands"][0]["cell_ps"]]
    assert logic.above_range_frequency(slow) == pytest.approx(750e6)


def test_band_0_reaching_every_reference_is_refused():
    fast = params()
    fast["bands"][0]["cell_ps"] = [value / 4 for value in fast["bands"][0]["cell_ps"]]
    with pytest.raises(logic.LogicError, match="reaches every reference"):
        logic.above_range_frequency(fast)


# BAND-EDGE REFERENCE
# Cell delays of A exp(-0.6 vc) ps, which the band fit follows exactly, with the inner trips
# at 0.7 and 1.2 V: a band's inner range spans a ratio of exp(0.3) = 1.35.
GRID = [0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.45]


def exponential(scales):
    result = params()
    for band, scale in zip(result["bands"], scales):
        band["vc"] = list(GRID)
        band["cell_ps"] = [scale * math.exp(-0.6 * vc) for vc in GRID]
    result["trips_v"].update(in_low=0.7, in_low_release=0.72, in_high=1.2, in_high_release=1.18)
    return result


def middle(scales, band):
    slow_end = 1 / (8e-12 * scales[band] * math.exp(-0.6 * 0.7))
    fast_end = 1 / (8e-12 * scales[band + 1] * math.exp(-0.6 * 1.2))
    return math.sqrt(slow_end * fast_end)


@pytest.mark.parametrize("scales, band", [
    ([200, 280, 400, 549], 2),   # ratio 1.43 between bands 1 and 2, 1.37 between 2 and 3
    ([200, 280, 392, 568], 3),   # ratio 1.40 between bands 1 and 2, 1.45 between 2 and 3
])
def test_edge_reference_takes_the_widest_gap(scales, band):
    fref, kept = logic.edge_reference(exponential(scales))
    assert kept == band
    assert fref == pytest.approx(middle(scales, band - 1), rel=1e-6)


# RELOCK REFERENCE
# With scales 200, 280, 392 and 568, 600 MHz needs vc 0.49 V in band 1, under the low trip,
# and 1.05 V in band 2, which keeps it.
def test_relock_reference_under_the_600_band():
    scales = [200, 280, 392, 568]
    tables = exponential(scales)
    low = tables["trips_v"]["low"]
    assert logic.kept_band(tables, 600e6) == 2
    expected = 0.95 / (8e-12 * scales[2] * math.exp(-0.6 * low))
    assert logic.relock_reference(tables) == pytest.approx(expected, rel=1e-6)


def test_relock_reference_needs_a_slower_band():
    with pytest.raises(logic.LogicError, match="no slower band"):
        logic.relock_reference(exponential([60, 90, 130, 392]))


def test_relock_reference_the_next_band_must_hold():
    with pytest.raises(logic.LogicError, match="does not hold"):
        logic.relock_reference(exponential([200, 280, 392, 2000]))


def test_overlapping_inner_ranges_have_no_edge():
    with pytest.raises(logic.LogicError, match="no gap"):
        logic.edge_reference(exponential([200, 260, 338, 439]))   # ratio 1.30


def test_gap_without_room_is_no_edge():
    # Ratios near 1.36 leave gaps near 1.0075, whose middles lie 6 mV beyond each inner trip
    scales = [200, 272, 370, 503]
    rooms = [math.log(slower / faster / math.exp(0.3)) / 1.2 for faster, slower in zip(scales, scales[1:])]
    gaps = logic.edge_gaps(exponential(scales))
    assert [room for room, *_ in gaps] == pytest.approx(rooms, rel=1e-6)
    assert [band for *_, band in gaps] == [1, 2, 3]
    with pytest.raises(logic.LogicError, match="10 mV of room"):
        logic.edge_reference(exponential(scales))


# Moved by s, a pair of ratio R leaves a gap of R exp(-0.6 (0.5 - 2 s)), with ln(gap) / 1.2 of
# room. 10 mV of room needs s = (0.312 - ln R) / 1.2, which is 39.7 mV at R = 1.3027 and
# 41.4 mV at R = 1.30.
@pytest.mark.parametrize("scales, band", [
    ([200, 260, 337, 439], 3),          # 1.3027 between bands 2 and 3
    ([200, 260.54, 338.70, 440.31], 1),   # 1.3027 between bands 0 and 1
])
def test_edge_shift_opens_a_gap_with_room(scales, band):
    tables = exponential(scales)
    assert logic.edge_shift(tables) == pytest.approx(0.040)
    gaps = logic.edge_gaps(logic.narrowed(tables, 0.039))
    assert max(room for room, *_ in gaps) < logic.EDGE_ROOM
    fref, kept = logic.edge_reference(logic.narrowed(tables, 0.040))
    assert kept == band
    assert fref == pytest.approx(math.sqrt(1 / (8e-12 * scales[band - 1] * math.exp(-0.6 * 0.74))
                                           / (8e-12 * scales[band] * math.exp(-0.6 * 1.16))), rel=1e-6)


def test_edge_shift_stays_at_the_mismatch_with_a_gap():
    assert logic.edge_shift(exponential([200, 280, 400, 549])) == pytest.approx(logic.TRIP_MISMATCH)


def test_edge_shift_has_a_limit():
    with pytest.raises(logic.LogicError, match="no gap"):
        logic.edge_shift(exponential([200, 201, 202, 203]))


# BELOW-RANGE AND FORCED-BAND REFERENCES

def test_below_reference_under_band_3_low_trip():
    tables = exponential([200, 280, 392, 568])
    expected = 0.8 / (8e-12 * 568 * math.exp(-0.6 * tables["trips_v"]["low"]))
    assert logic.below_reference(tables) == pytest.approx(expected, rel=1e-6)


def test_below_reference_of_a_rising_table_fails():
    tables = exponential([200, 280, 392, 568])
    tables["bands"][3]["cell_ps"] = sorted(tables["bands"][3]["cell_ps"])
    with pytest.raises(logic.MeasureError, match="band 3"):
        logic.below_reference(tables)


@pytest.mark.parametrize("scales, faster", [
    ([200, 280, 392, 568], (568, 1.2)),   # band 2's inner range ends above band 3's
    ([200, 260, 338, 439], (338, 0.7)),   # band 2's inner range reaches into band 3's
])
def test_forced_reference_inside_band_3_only(scales, faster):
    slow_end = 1 / (8e-12 * scales[3] * math.exp(-0.6 * 0.7))
    fast_end = 1 / (8e-12 * faster[0] * math.exp(-0.6 * faster[1]))
    fref = logic.forced_reference(exponential(scales))
    assert fref == pytest.approx(math.sqrt(slow_end * fast_end), rel=1e-6)
    assert logic.kept_band(exponential(scales), fref) == 3


def test_forced_reference_needs_band_3_of_its_own():
    with pytest.raises(logic.LogicError, match="covers band 3"):
        logic.forced_reference(exponential([200, 280, 392, 392]))


def test_narrowing_moves_the_inner_trips_only():
    before = params()
    after = logic.narrowed(before, 0.02)
    trips, old = after["trips_v"], before["trips_v"]
    assert trips["in_low"] == pytest.approx(old["in_low"] + 0.02)
    assert trips["in_low_release"] == pytest.approx(old["in_low_release"] + 0.02)
    assert trips["in_high"] == pytest.approx(old["in_high"] - 0.02)
    assert trips["in_high_release"] == pytest.approx(old["in_high_release"] - 0.02)
    for key in ("low", "low_release", "high", "high_release"):
        assert trips[key] == old[key]
    assert before["trips_v"] == params()["trips_v"]


def test_kept_band_follows_the_search_rules(monkeypatch):
    answer = logic.model.BandChoice(band=2, vc=0.9, one_sided=False, returned=False)
    monkeypatch.setattr(logic.model, "search_band", lambda *arguments: answer)
    assert logic.kept_band(params(), 450e6) == 2


# WATCHDOG ON THE RTL

def test_watchdog_cases_pass(tmp_path):
    results = list(logic.run_watchdog(tmp_path))
    assert [name for name, _, _ in results] == [name for name, _, _ in logic.WATCHDOG_CASES]
    for name, verdict, _ in results:
        assert verdict.passed, (name, verdict.reason)
    stopped = dict((name, verdict) for name, verdict, _ in results)["watchdog_10_stopped"]
    assert 480 <= stopped.notes["unlock_cfg_cycles"] <= 516


def test_watchdog_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog not found"):
        list(logic.run_watchdog(tmp_path))


def test_watchdog_case_without_verdict_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "WATCHDOG_CASES", (("watchdog_10_running", 10, 0),))
    monkeypatch.setattr(logic, "tool", lambda command, folder, log: "case watchdog_10_running x = 1\n")
    with pytest.raises(logic.LogicError, match="no verdict"):
        list(logic.run_watchdog(tmp_path))


# RUN

def test_missing_parameters_stop_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "PARAMS", tmp_path / "params_tt.json")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logic.MeasureError, match="no such file"):
        logic.main()


def test_planted_fault_applies_to_a_copy(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "lock_without_order_ok.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "order_ok;" not in (tmp_path / "rtl" / "lock_detect.sv").read_text()
    assert patch.read_text().startswith("Deliberate test bug")
