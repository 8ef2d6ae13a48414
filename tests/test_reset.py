import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset)


def parse(name):
    return reset.parse_log((CASES / name).read_text())


# KNOWN LOGS

def test_clean_log_passes_with_every_state():
    states, figures, errors = parse("reset_clean.log")
    assert list(states) == list(reset.SCENARIOS)
    assert states["fail_high"] == ("FAIL_HIGH", "pass")
    assert states["reference_loss"] == ("LOCKED", "pass")
    assert states["returned"] == ("RETURN", "pass")
    assert states["handshake"] == ("LOCKED", "pass")
    assert figures == {"enum_states": 8, "enum_states_reset": 8, "states_reset": 18,
                       "states_failed": 0, "wrong_values": 0, "other_errors": 0, "unknowns": 0}
    assert errors == []
    assert reset.problems(states, figures) == []


def test_unknowns_are_counted_and_left_to_the_row():
    states, figures, errors = parse("reset_unknowns.log")
    assert figures["unknowns"] == 3
    assert figures["states_failed"] == 2
    assert states["park"] == ("PARK", "fail")
    assert states["fail"] == ("FAIL", "fail")
    assert len(errors) == 3
    assert reset.problems(states, figures) == []


def test_unreached_state_fails_the_bench():
    states, figures, _ = parse("reset_unreached.log")
    found = reset.problems(states, figures)
    assert any("band3 never reached TRIAL" in problem for problem in found)
    assert any("states_reset = 17" in problem for problem in found)


def test_wrong_values_and_missing_states_fail_the_bench():
    states, figures, _ = parse("reset_clean.log")
    del states["kept"]
    figures = dict(figures, wrong_values=2, enum_states_reset=7)
    found = reset.problems(states, figures)
    assert "scenario kept missing" in found
    assert "wrong_values = 2" in found
    assert "7 of 8 states reset in" in found


# BROKEN LOGS

@pytest.mark.parametrize("name, message", [
    ("reset_truncated.log", "before 'done'"),
    ("reset_limit.log", "before 'done'"),
    ("reset_no_unknowns.log", "unknowns"),
    ("reset_garbled.log", "not understood"),
])
def test_broken_log_is_refused(name, message):
    with pytest.raises(reset.ResetError, match=message):
        parse(name)


def test_repeated_scenario_is_refused():
    text = (CASES / "reset_clean.log").read_text().replace("state trial TRIAL pass",
                                                           "state park PARK pass")
    with pytest.raises(reset.ResetError, match="twice"):
        reset.parse_log(text)


def test_empty_log_is_refused():
    with pytest.raises(reset.ResetError):
        reset.parse_log("")


# TOOLS

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(reset.ResetError, match="iverilog not found"):
        reset.main()


def test_bench_runs_clean(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 0
    printed = capsys.readouterr().out
    assert "unknowns = 0" in printed
    assert "states_reset = 18" in printed
    assert (tmp_path / "reset.log").is_file()
