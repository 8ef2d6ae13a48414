import importlib.util
from pathlib import Path

import pytest

from kotlane import loop
from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# SUPPLY STEP SETTING

@pytest.mark.parametrize("corner, text, share", [
    ("tt", None, loop.SUPPLY_STEP),
    ("ss_cold", None, None),
    ("ff_hot", "0.05", 0.05),
    ("tt", "-0.05", -0.05),
    ("tt", "0", None),
])
def test_supply_step_share(monkeypatch, corner, text, share):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    if text is None:
        monkeypatch.delenv("SIGNOFF_SUPPLY_STEP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SUPPLY_STEP", text)
    assert bench.supply_step_share() == share


@pytest.mark.parametrize("text", ["five", "", "0.05V"])
def test_garbled_supply_step_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SUPPLY_STEP", text)
    with pytest.raises(MeasureError):
        bench.supply_step_share()


# REFERENCE OF THE TRANSISTOR LOOP

@pytest.mark.parametrize("text, fref", [(None, 600e6), ("300e6", 300e6), ("4.5e8", 450e6)])
def test_loop_reference(monkeypatch, text, fref):
    if text is None:
        monkeypatch.delenv("SIGNOFF_FREF", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_FREF", text)
    assert bench.loop_reference() == fref


@pytest.mark.parametrize("text", ["300MHz", "", "200e6", "1.2e9"])
def test_reference_outside_the_range_or_garbled_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_FREF", text)
    with pytest.raises(MeasureError):
        bench.loop_reference()


def test_search_length_of_the_nearer_reference():
    assert bench.search_cycles(300e6) == bench.SEARCH_CYCLES[300e6]
    assert bench.search_cycles(600e6) == bench.SEARCH_CYCLES[600e6]
    assert bench.search_cycles(500e6) == bench.SEARCH_CYCLES[600e6]


# WINDOW AT THE STEPPED SUPPLY

def test_stepped_window_comes_from_the_fit_at_the_row_step(tmp_path):
    params = {"window_step_ps": {"early": 99.61, "late": 85.5}, "window_ps": {"early": 91.0, "late": 90.0}}
    sides = bench.stepped_window(tmp_path, params, 1.8, loop.SUPPLY_STEP)
    assert sides == pytest.approx({"early": 99.61e-12, "late": 85.5e-12})


@pytest.mark.parametrize("window", [{"early": 99.61}, {"early": "wide", "late": 85.5}, None, 12.0])
def test_stepped_window_without_both_sides_fails(tmp_path, window):
    params = {"window_step_ps": window, "window_ps": {"early": 91.0, "late": 90.0}}
    if window is None:
        # Without the fit's window the bench measures its own, which needs the sign-off netlist.
        with pytest.raises((MeasureError, KeyError)):
            bench.stepped_window(tmp_path, params, 1.8, loop.SUPPLY_STEP)
        return
    with pytest.raises(MeasureError):
        bench.stepped_window(tmp_path, params, 1.8, loop.SUPPLY_STEP)
