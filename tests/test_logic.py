import importlib.util
import json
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
    assert "pulse(0 1.8 0 10p 10p 4.99e-09 1e-08)" in text


def test_reference_table_maps_each_code():
    text = logic.Reference({0: 0.0, 2: 300e6, 4: 600e6}, 600e6).text(1.8)
    table = text.split("bfreq_set freq_set 0 v={pwl(", 1)[1].split(")}", 1)[0]
    values = [float(value) for value in table.split(",")[1:]]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs == [(-0.4, 0), (0.4, 0), (1.6, 0.3), (2.4, 0.3), (3.6, 0.6), (4.4, 0.6)]


def test_tables_get_the_edge_step_after_a_space():
    text = logic.tables_text(params())
    assert ".model line vcdl_line( fine_step=1p vdd=1.8" in text
    assert ".model reference_clock phase_clock( fine_step=1p vdd=1.8" in text


def test_tables_without_a_card_are_refused(monkeypatch):
    monkeypatch.setattr(logic.model, "tables_text", lambda *arguments: ".model line vcdl_line( vdd=1.8)\n")
    with pytest.raises(logic.LogicError, match="phase_clock"):
        logic.tables_text(params())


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
