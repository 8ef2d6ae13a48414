import importlib.util
from pathlib import Path

import pytest

from kotlane.measure import MeasureError
from kotlane.tuning import line_deck_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("vcdl_line", ROOT / "benches" / "vcdl_line.py")
vcdl_line = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vcdl_line)


def test_fast_end_is_read():
    vc, delay = vcdl_line.read_fast_end(CASES / "vcdl_fast_known.txt")
    assert vc == pytest.approx(1.20825)
    assert delay == pytest.approx(180.2)


@pytest.mark.parametrize("name, message", [
    ("vcdl_fast_missing.txt", "not a measured point"),
    ("vcdl_fast_no_monitor.txt", "header"),
    ("vcdl_fast_two_points.txt", "one point of band 0"),
    ("vcdl_fast_absent.txt", "no such file"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        vcdl_line.read_fast_end(CASES / name)


TRIPS = {"low": 0.5958, "in_low": 0.6969, "in_high_release": 1.1668, "high_release": 1.271}


def test_cut_deck_runs_one_point():
    text = vcdl_line.fast_deck_text(TRIPS)
    assert "foreach band 0\n" in text
    assert "foreach band 0 1 2 3" not in text
    assert "  while index < 1\n" in text
    assert ".param high_release=1.271000\n" in text
    full = line_deck_text(TRIPS)
    assert text.replace("foreach band 0\n", "foreach band 0 1 2 3\n").replace(
        "while index < 1\n", "while index < total\n") == full


@pytest.mark.parametrize("value, expected", [("1.0", True), ("0.0", False), ("0", False)])
def test_compare_mode(monkeypatch, value, expected):
    monkeypatch.setenv("SIGNOFF_COMPARE", value)
    assert vcdl_line.compare_mode() is expected


def test_compare_mode_garbled(monkeypatch):
    monkeypatch.setenv("SIGNOFF_COMPARE", "yes")
    with pytest.raises(MeasureError, match="not a number"):
        vcdl_line.compare_mode()
    monkeypatch.delenv("SIGNOFF_COMPARE")
    assert vcdl_line.compare_mode() is False
