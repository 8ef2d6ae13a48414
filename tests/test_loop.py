import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 1.8
PERIOD = 1.0 / loop.FREF
STEP = PERIOD / 100
RISE = 4 * STEP
CYCLES = 120
RELEASE = 8.3 * PERIOD


def clock(t, rises):
    points = []
    for edge in rises:
        points += [(edge - RISE / 2, 0.0), (edge + RISE / 2, VDD),
                   (edge + PERIOD / 2 - RISE / 2, VDD), (edge + PERIOD / 2 + RISE / 2, 0.0)]
    times, levels = zip(*points)
    return np.interp(t, times, levels, left=0.0, right=0.0)


def pulse(t, start, width):
    return np.interp(t, [start - RISE / 2, start + RISE / 2, start + width - RISE / 2, start + width + RISE / 2],
                     [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)


def write_run(folder, offset=8e-12, start=-300e-12, decay=0.8, ring=0.0, dn_first=True, current=-2e-3,
              flag=None, flag_from=0.0):
    t = np.arange(0, CYCLES * PERIOD, STEP)
    cycles = np.arange(1, CYCLES - 1)
    ref = cycles * PERIOD
    error = np.where(ref > RELEASE, offset + start * decay ** np.maximum(cycles - 9, 0), start)
    error = error + ring * np.sin(2 * np.pi * cycles / 20)
    columns = {
        "v(xdut.n0)": clock(t, ref),
        "v(xdut.n8)": clock(t, ref + error),
        "v(xdut.vc)": np.full_like(t, 0.9),
        "v(xdut.up)": pulse(t, RELEASE + (0.3 if dn_first else 0.2) * PERIOD, 0.1 * PERIOD),
        "v(xdut.dn)": pulse(t, RELEASE + (0.2 if dn_first else 0.3) * PERIOD, 0.1 * PERIOD),
        "v(xdut.pd_en)": np.interp(t, [RELEASE - RISE, RELEASE + RISE], [0.0, VDD]),
        "v(vc_low)": np.zeros_like(t),
        "v(vc_high)": np.zeros_like(t),
    }
    if flag:
        columns[flag] = np.where(t >= flag_from, VDD, 0.0)
    for k in range(1, 9):
        columns[f"v(tap{k})"] = clock(t, ref + k * PERIOD / 8)
    columns["i(vdd)"] = np.full_like(t, current)
    names = ["time"] + list(columns)
    table = np.column_stack([t] + list(columns.values()))
    np.savetxt(folder / "loop.txt", table, header=" ".join(names), comments="", fmt="%.9e")


def test_locked_run_gives_known_figures(tmp_path):
    write_run(tmp_path)
    figures = loop.evaluate(tmp_path, VDD)
    assert figures["locked"] == 1
    assert figures["window_ok"] == 1
    assert figures["spe_ps"] == pytest.approx(8.0, abs=0.05)
    assert figures["dj_ps"] < 0.05
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["first_event_dn"] == 1
    assert (tmp_path / "lock.csv").is_file()


def test_negative_offset_keeps_its_size(tmp_path):
    write_run(tmp_path, offset=-12e-12, start=300e-12)
    assert loop.evaluate(tmp_path, VDD)["spe_ps"] == pytest.approx(12.0, abs=0.05)


def test_up_first_is_reported(tmp_path):
    write_run(tmp_path, dn_first=False)
    assert loop.evaluate(tmp_path, VDD)["first_event_dn"] == 0


def test_ripple_shows_as_peak_to_peak(tmp_path):
    write_run(tmp_path, ring=3e-12)
    figures = loop.evaluate(tmp_path, VDD)
    assert figures["dj_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["locked"] == 1


@pytest.mark.parametrize("flag", ["v(vc_low)", "v(vc_high)"])
def test_monitor_flag_in_the_window_is_not_locked(tmp_path, flag):
    write_run(tmp_path, flag=flag, flag_from=(CYCLES - 10) * PERIOD)
    figures = loop.evaluate(tmp_path, VDD)
    assert figures["window_ok"] == 0
    assert figures["locked"] == 0
    assert figures["spe_ps"] == pytest.approx(8.0, abs=0.05)


def test_monitor_flag_before_the_window_is_locked(tmp_path):
    write_run(tmp_path, flag="v(vc_high)", flag_from=0.0)
    text = (tmp_path / "loop.txt").read_text().splitlines()
    names = text[0].split()
    column = names.index("v(vc_high)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) > 40 * PERIOD:
            row[column] = "0.0"
    (tmp_path / "loop.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    figures = loop.evaluate(tmp_path, VDD)
    assert figures["window_ok"] == 1
    assert figures["locked"] == 1


def test_far_offset_is_not_locked(tmp_path):
    write_run(tmp_path, offset=45e-12)
    assert loop.evaluate(tmp_path, VDD)["locked"] == 0


def test_run_that_never_settles_fails(tmp_path):
    write_run(tmp_path, decay=1.0, ring=40e-12)
    with pytest.raises(MeasureError):
        loop.evaluate(tmp_path, VDD)


def test_supply_current_of_wrong_sign_fails(tmp_path):
    write_run(tmp_path, current=2e-3)
    with pytest.raises(MeasureError):
        loop.evaluate(tmp_path, VDD)


def test_missing_monitor_column_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "loop.txt").read_text().splitlines()
    names = text[0].split()
    keep = [k for k, name in enumerate(names) if name != "v(vc_high)"]
    lines = [" ".join(line.split()[k] for k in keep) for line in text]
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises((MeasureError, KeyError)):
        loop.evaluate(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.evaluate(tmp_path, VDD)


def test_unknown_corner_has_no_band(tmp_path):
    with pytest.raises(MeasureError):
        loop.write_deck(tmp_path, "sf")


@pytest.mark.parametrize("corner, band0, band1, preset", [("ss", 0, 0, 1.065), ("ff_hot", 1, 0, 0.879)])
def test_deck_carries_the_corner_band(tmp_path, monkeypatch, corner, band0, band1, preset):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* stand-in\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    deck, band = loop.write_deck(tmp_path, corner)
    text = deck.read_text()
    assert band == band0 + 2 * band1
    assert f".param band0={band0}\n" in text and f".param band1={band1}\n" in text
    assert f".param vpreset={preset}\n" in text
    assert f".include {ROOT / 'spice' / 'kotlane.spice'}" in text
