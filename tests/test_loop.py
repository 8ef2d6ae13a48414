import math

import numpy as np
import pytest

from kotlane import loop, model
from kotlane.measure import MeasureError

VDD = 1.8
PERIOD = 1.0 / loop.FREF
STEP = PERIOD / 100
RISE = 4 * STEP
CYCLES = 180
RELEASE = 8.3 * PERIOD
STEP_AT = 100
SETTLE = 40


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


def line_error(offset=8e-12, start=-300e-12, decay=0.8, ring=0.0, bump=5e-12):
    """Line delay less T for each launching reference edge, with the step's bump after STEP_AT."""
    k = np.arange(CYCLES)
    error = np.where(k * PERIOD > RELEASE, offset + start * decay ** np.maximum(k - 9, 0), start)
    error = error + ring * np.sin(2 * np.pi * k / 20)
    return error + np.where(k >= STEP_AT, bump * 0.9 ** np.maximum(k - STEP_AT - 1, 0) * (k > STEP_AT), 0.0)


def write_run(folder, error=None, dn_first=True, current=-2e-3, flag=None, flag_from=0.0, lock_from=50,
              lock_until=None):
    t = np.arange(0, (CYCLES + 2) * PERIOD, STEP)
    k = np.arange(1, CYCLES)
    n0 = k * PERIOD + np.where(k >= STEP_AT, loop.STEP, 0.0)
    error = line_error() if error is None else error
    n8 = n0 + PERIOD + error[k]
    columns = {
        "v(xdut.n0)": clock(t, n0),
        "v(xdut.n8)": clock(t, n8[n8 < t[-1] - PERIOD]),
        "v(xdut.vc)": np.full_like(t, 0.9),
        "v(xdut.up)": pulse(t, RELEASE + (0.3 if dn_first else 0.2) * PERIOD, 0.1 * PERIOD),
        "v(xdut.dn)": pulse(t, RELEASE + (0.2 if dn_first else 0.3) * PERIOD, 0.1 * PERIOD),
        "v(xdut.pd_en)": np.interp(t, [RELEASE - RISE, RELEASE + RISE], [0.0, VDD]),
        "v(vc_low)": np.zeros_like(t),
        "v(vc_high)": np.zeros_like(t),
        "v(lock)": np.where((t > lock_from * PERIOD) & (t < (lock_until or 2 * CYCLES) * PERIOD), VDD, 0.0),
    }
    if flag:
        columns[flag] = np.where(t >= flag_from, VDD, 0.0)
    for tap in range(1, 9):
        columns[f"v(tap{tap})"] = clock(t, n0 + PERIOD + error[k] * tap / 8 + tap * PERIOD / 8)
    columns["i(vdd)"] = np.full_like(t, current)
    names = ["time"] + list(columns)
    table = np.column_stack([t] + list(columns.values()))
    np.savetxt(folder / "loop.txt", table, header=" ".join(names), comments="", fmt="%.9e")
    return error


# LOOP FIGURES

def test_locked_run_gives_known_figures(tmp_path):
    write_run(tmp_path)
    figures, response = loop.evaluate(tmp_path, VDD, SETTLE)
    assert figures["locked"] == 1 and figures["lock_flag"] == 1 and figures["window_ok"] == 1
    assert figures["spe_ps"] == pytest.approx(8.0, abs=0.05)
    assert figures["dj_ps"] < 0.05
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["first_event_dn"] == 1
    assert figures["settle_cycles"] == SETTLE
    assert response.size == loop.MEASURED_CYCLES + loop.RESPONSE_CYCLES
    assert (tmp_path / "lock.csv").is_file()


def test_step_response_is_cut_at_the_step(tmp_path):
    error = write_run(tmp_path)
    _, response = loop.evaluate(tmp_path, VDD, SETTLE)
    assert response[loop.MEASURED_CYCLES - 1] == pytest.approx(8e-12, abs=0.05e-12)
    assert response[loop.MEASURED_CYCLES + 1] == pytest.approx(13e-12, abs=0.05e-12)
    assert response == pytest.approx(error[STEP_AT - loop.MEASURED_CYCLES:STEP_AT + loop.RESPONSE_CYCLES], abs=0.05e-12)


def test_negative_offset_keeps_its_size(tmp_path):
    write_run(tmp_path, error=line_error(offset=-12e-12, start=300e-12))
    assert loop.evaluate(tmp_path, VDD, SETTLE)[0]["spe_ps"] == pytest.approx(12.0, abs=0.05)


def test_up_first_is_reported(tmp_path):
    write_run(tmp_path, dn_first=False)
    assert loop.evaluate(tmp_path, VDD, SETTLE)[0]["first_event_dn"] == 0


def test_ripple_shows_as_peak_to_peak(tmp_path):
    write_run(tmp_path, error=line_error(ring=3e-12))
    figures, _ = loop.evaluate(tmp_path, VDD, SETTLE)
    assert figures["dj_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["locked"] == 1


@pytest.mark.parametrize("flag", ["v(vc_low)", "v(vc_high)"])
def test_monitor_flag_in_the_window_is_not_locked(tmp_path, flag):
    write_run(tmp_path, flag=flag, flag_from=(STEP_AT - 10) * PERIOD)
    figures, _ = loop.evaluate(tmp_path, VDD, SETTLE)
    assert figures["window_ok"] == 0
    assert figures["locked"] == 0
    assert figures["spe_ps"] == pytest.approx(8.0, abs=0.05)


def test_logic_lock_after_the_step_is_not_locked(tmp_path):
    write_run(tmp_path, lock_from=STEP_AT + 5)
    figures, _ = loop.evaluate(tmp_path, VDD, SETTLE)
    assert figures["lock_flag"] == 0 and figures["locked"] == 0


def test_logic_lock_lost_after_the_step_is_not_locked(tmp_path):
    write_run(tmp_path, lock_until=STEP_AT + 20)
    figures, _ = loop.evaluate(tmp_path, VDD, SETTLE)
    assert figures["lock_flag"] == 0 and figures["locked"] == 0


def test_logic_lock_late_in_the_measured_cycles_is_locked(tmp_path):
    write_run(tmp_path, lock_from=STEP_AT - 5)
    figures, _ = loop.evaluate(tmp_path, VDD, SETTLE)
    assert figures["lock_flag"] == 1 and figures["locked"] == 1


def test_far_offset_is_not_locked(tmp_path):
    write_run(tmp_path, error=line_error(offset=45e-12))
    assert loop.evaluate(tmp_path, VDD, SETTLE)[0]["locked"] == 0


def test_supply_current_of_wrong_sign_fails(tmp_path):
    write_run(tmp_path, current=2e-3)
    with pytest.raises(MeasureError):
        loop.evaluate(tmp_path, VDD, SETTLE)


def test_missing_lock_column_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "loop.txt").read_text().splitlines()
    keep = [k for k, name in enumerate(text[0].split()) if name != "v(lock)"]
    (tmp_path / "loop.txt").write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in text) + "\n")
    with pytest.raises((MeasureError, KeyError)):
        loop.evaluate(tmp_path, VDD, SETTLE)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.evaluate(tmp_path, VDD, SETTLE)


# STEP AND AGREEMENT

def test_step_index_finds_the_long_interval():
    n0 = np.arange(20) * PERIOD
    n0[12:] += loop.STEP
    assert loop.step_index(n0) == 12


@pytest.mark.parametrize("steps", [0, 2])
def test_step_index_needs_exactly_one_step(steps):
    n0 = np.arange(20) * PERIOD
    for k in range(steps):
        n0[5 + 6 * k:] += loop.STEP
    with pytest.raises(MeasureError):
        loop.step_index(n0)


def response(bump, level=3e-12, before=loop.MEASURED_CYCLES, after=loop.RESPONSE_CYCLES):
    k = np.arange(after)
    return np.concatenate([np.full(before, level), level + bump * 0.9 ** np.maximum(k - 1, 0) * (k > 0)])


def test_equal_responses_agree():
    assert loop.agreement_pct(response(5e-12), response(5e-12, level=-4e-12)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(6e-12, 4e-12), (4e-12, 6e-12)])
def test_agreement_is_the_largest_difference_in_either_order(first, second):
    assert loop.agreement_pct(response(first), response(second)) == pytest.approx(2.0, rel=1e-6)


def test_agreement_sees_an_opposite_sign():
    assert loop.agreement_pct(response(5e-12), response(-5e-12)) == pytest.approx(10.0, rel=1e-6)


def test_agreement_skips_the_first_cycle_after_the_step():
    model = response(5e-12)
    transistor = model.copy()
    transistor[loop.MEASURED_CYCLES] -= 100e-12
    assert loop.agreement_pct(transistor, model) == pytest.approx(0.0, abs=1e-9)


def test_responses_of_different_length_fail():
    with pytest.raises(MeasureError):
        loop.agreement_pct(response(5e-12), response(5e-12)[:-1])


# DECK

def test_reference_edges_carry_the_step():
    text = loop.reference_edges(VDD, 12, 5)
    values = np.array(text.replace("\n+ ", " ").split(), dtype=float).reshape(-1, 2)
    rises = values[1::4, 0]
    assert np.diff(rises) == pytest.approx([PERIOD] * 3 + [PERIOD + loop.STEP] + [PERIOD] * 7, rel=1e-6)
    assert set(values[:, 1]) == {0.0, VDD}


def test_ctrl_init_is_a_preset_start():
    assert loop.ctrl_init(2) == 0x35
    with pytest.raises(MeasureError):
        loop.ctrl_init(4)


LINE = model.BandFit(0.3, 1.7, (math.log(250.0) + 0.36, -0.6, 0.0, 0.0), 0.0)


def test_preset_is_short_of_t_by_the_preset_error():
    vc = loop.preset_vc(LINE, PERIOD, VDD)
    assert LINE.line_delay(vc) == pytest.approx(PERIOD - loop.PRESET_ERROR, rel=1e-9)


def test_preset_out_of_the_band_fails():
    with pytest.raises(MeasureError):
        loop.preset_vc(LINE, 5e-9, VDD)


def test_deck_carries_library_preset_and_step(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* stand-in\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    library = tmp_path / "kotlane_ctrl_cosim.so"
    deck = loop.write_deck(tmp_path, library, 1.234, SETTLE, VDD)
    text = deck.read_text()
    assert ".param vpreset=1.2340\n" in text
    assert f".param ncycles={loop.step_cycle(SETTLE) + loop.RESPONSE_CYCLES + 3}\n" in text
    assert f'simulation="{library.resolve()}"' in text
    assert "REFERENCE_EDGES" not in text


@pytest.mark.parametrize("model_cycles, count", [(10, 40), (80.2, 85), (200, 130)])
def test_settle_count_follows_the_model_within_limits(model_cycles, count):
    assert loop.settle_count(model_cycles) == count


def test_step_index_skips_an_uneven_start():
    n0 = np.arange(40) * PERIOD
    n0[3:] += 60e-12
    n0[30:] += loop.STEP
    assert loop.step_index(n0, after=20 * PERIOD) == 30
    with pytest.raises(MeasureError):
        loop.step_index(n0)
