import math

import numpy as np
import pytest

from kotlane import loop, model
from kotlane.measure import MeasureError

VDD = 1.8
PERIOD = 1.0 / loop.FREF
STEP = PERIOD / 100
RISE = 4 * STEP
CYCLES = loop.total_cycles()
STEP_EDGE = loop.step_edge()             # n0 index from 0 of the first stepped edge
RELEASE = (loop.RELEASE_EDGE + 0.5) * PERIOD
GAIN = -2e-9                             # line delay per volt of vc
WINDOW = 60e-12
PUMP = 40e-6 / 1e-12                   # vc change per second of error (40 uV/ps)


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


def line_error(level=8e-12, start=-30e-12, ratio=0.95, ring=0.0, bump=5e-12):
    """Line delay less T for each launching n0 edge (index from 0): a settling from start to
    level, and the step's bump on the edges launched from the stepped one on."""
    k = np.arange(CYCLES)
    error = level + (start - level) * ratio ** k + ring * (-1.0) ** k
    return error + np.where(k >= STEP_EDGE, bump * 0.8 ** (k - STEP_EDGE), 0.0)


def write_run(folder, error=None, level=8e-12, pump=PUMP, dn_first=True, current=-2e-3, flag=None,
              order=True, drop_column=None):
    t = np.arange(0, (CYCLES + 1) * PERIOD, STEP)
    k = np.arange(CYCLES)
    n0 = (k + 1) * PERIOD + np.where(k >= STEP_EDGE, loop.STEP, 0.0)
    error = line_error(level=level) if error is None else error
    n8 = n0 + PERIOD + error
    # vc moves at each comparison by the pump's share of the error the detector sees
    seen = n8[:-1] - n0[1:]
    vc = 0.9 + np.concatenate([[0.0], np.cumsum(pump * (seen - level))])
    columns = {
        "v(xdut.n0)": clock(t, n0),
        "v(xdut.n8)": clock(t, n8[n8 < t[-1] - PERIOD]),
        "v(xdut.vc)": np.interp(t, np.repeat(n0 + 50e-12, 2)[1:], np.repeat(vc, 2)[:-1]),
        "v(xdut.up)": pulse(t, RELEASE + (0.3 if dn_first else 0.2) * PERIOD, 0.1 * PERIOD),
        "v(xdut.dn)": pulse(t, RELEASE + (0.2 if dn_first else 0.3) * PERIOD, 0.1 * PERIOD),
        "v(xdut.pd_en)": np.interp(t, [RELEASE - RISE, RELEASE + RISE], [0.0, VDD]),
        "v(vc_low)": np.zeros_like(t),
        "v(vc_high)": np.zeros_like(t),
        "v(order_ok)": np.full_like(t, VDD if order else 0.0),
    }
    if flag:
        columns[flag] = np.where(t >= (STEP_EDGE - 4) * PERIOD, VDD, 0.0)
    for tap in range(1, 9):
        columns[f"v(tap{tap})"] = clock(t, n0 + error * tap / 8 + tap * PERIOD / 8)
    columns["i(vdd)"] = np.full_like(t, current)
    columns.pop(drop_column, None)
    names = ["time"] + list(columns)
    table = np.column_stack([t] + list(columns.values()))
    np.savetxt(folder / "loop.txt", table, header=" ".join(names), comments="", fmt="%.9e")
    return error


def evaluate(folder, gain=GAIN):
    return loop.evaluate(folder, VDD, gain, WINDOW)


# LOOP FIGURES

def test_run_from_lock_gives_known_figures(tmp_path):
    write_run(tmp_path)
    figures, response = evaluate(tmp_path)
    assert figures["locked"] == 1 and figures["held"] == 1 and figures["count_ok"] == 1
    assert figures["sign_ok"] == 1 and figures["window_ok"] == 1
    assert figures["spe_ps"] == pytest.approx(8.0, abs=0.05)
    assert figures["settle_ratio"] == pytest.approx(0.95, abs=0.002)
    assert figures["pump_gain_uv_per_ps"] == pytest.approx(40.0, rel=1e-3)
    assert figures["dj_ps"] < 0.5
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["trend_rms_ps"] < 0.05
    assert figures["hold_cycles"] >= 8
    assert response.size == loop.RESPONSE_CYCLES
    assert (tmp_path / "hold.csv").is_file()


def test_response_is_the_bump_over_the_trend(tmp_path):
    write_run(tmp_path)
    _, response = evaluate(tmp_path)
    assert response == pytest.approx(5e-12 * 0.8 ** np.arange(loop.RESPONSE_CYCLES), abs=0.05e-12)


def test_negative_error_keeps_its_size(tmp_path):
    write_run(tmp_path, error=line_error(level=-12e-12, start=20e-12), level=-12e-12)
    figures, _ = evaluate(tmp_path)
    assert figures["spe_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["spe_signed_ps"] == pytest.approx(-12.0, abs=0.05)


def test_wrong_correction_sign_is_not_locked(tmp_path):
    write_run(tmp_path, pump=-PUMP)
    figures, _ = evaluate(tmp_path)
    assert figures["sign_ok"] == 0 and figures["locked"] == 0
    assert figures["pump_gain_uv_per_ps"] == pytest.approx(-40.0, rel=1e-3)


@pytest.mark.parametrize("dn_first", [True, False])
def test_first_event_after_release(tmp_path, dn_first):
    write_run(tmp_path, dn_first=dn_first)
    assert loop.evaluate_release(tmp_path, VDD) == int(dn_first)


def test_release_without_a_pulse_fails(tmp_path):
    write_run(tmp_path, drop_column="v(xdut.dn)")
    with pytest.raises((MeasureError, KeyError)):
        loop.evaluate_release(tmp_path, VDD)


def test_ripple_shows_as_peak_to_peak(tmp_path):
    write_run(tmp_path, error=line_error(ring=1.5e-12))
    figures, _ = evaluate(tmp_path)
    assert figures["dj_ps"] == pytest.approx(3.0, abs=0.75)


@pytest.mark.parametrize("flag", ["v(vc_low)", "v(vc_high)"])
def test_monitor_flag_before_the_step_is_not_locked(tmp_path, flag):
    write_run(tmp_path, flag=flag)
    figures, _ = evaluate(tmp_path)
    assert figures["window_ok"] == 0 and figures["held"] == 0 and figures["locked"] == 0
    assert figures["spe_ps"] == pytest.approx(8.0, abs=0.05)


def test_order_flag_low_is_a_wrong_count(tmp_path):
    write_run(tmp_path, order=False)
    figures, _ = evaluate(tmp_path)
    assert figures["count_ok"] == 0 and figures["locked"] == 0


def test_error_outside_the_window_is_not_held(tmp_path):
    write_run(tmp_path, error=line_error(start=-120e-12))
    figures, _ = evaluate(tmp_path)
    assert figures["held"] == 0 and figures["locked"] == 0


def test_positive_line_gain_is_refused(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasureError):
        evaluate(tmp_path, gain=-GAIN)


def test_supply_current_of_wrong_sign_fails(tmp_path):
    write_run(tmp_path, current=2e-3)
    with pytest.raises(MeasureError):
        evaluate(tmp_path)


def test_missing_order_column_fails(tmp_path):
    write_run(tmp_path, drop_column="v(order_ok)")
    with pytest.raises((MeasureError, KeyError)):
        evaluate(tmp_path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        evaluate(tmp_path)


# CHARGE BALANCE AND TREND

def test_charge_balance_finds_the_zero_of_the_charge():
    errors = np.linspace(-40e-12, 20e-12, 12)
    spe, gain = loop.charge_balance(errors, 30.0 * (errors - 6e-12))
    assert spe == pytest.approx(6e-12, rel=1e-6) and gain == pytest.approx(30.0, rel=1e-6)


def test_charge_balance_keeps_the_sign_of_the_gain():
    errors = np.linspace(-40e-12, 20e-12, 12)
    spe, gain = loop.charge_balance(errors, -30.0 * (errors + 6e-12))
    assert spe == pytest.approx(-6e-12, rel=1e-6) and gain == pytest.approx(-30.0, rel=1e-6)


@pytest.mark.parametrize("errors, steps", [
    (np.full(8, 5e-12), np.linspace(0, 1e-3, 8)),
    (np.linspace(0, 1e-11, 8), np.linspace(0, 1e-3, 7)),
    (np.linspace(0, 1e-11, 3), np.linspace(0, 1e-3, 3)),
])
def test_charge_balance_refuses_what_it_cannot_fit(errors, steps):
    with pytest.raises(MeasureError):
        loop.charge_balance(errors, steps)


def test_settling_trend_is_found():
    n = np.arange(14)
    level, amplitude, ratio = loop.settling_trend(4e-12 - 30e-12 * 0.85 ** n, 4e-12)
    assert level == 4e-12
    assert amplitude == pytest.approx(-30e-12, abs=0.1e-12)
    assert ratio == pytest.approx(0.85, abs=0.002)


def test_settling_trend_rises_or_falls():
    n = np.arange(14)
    assert loop.settling_trend(-4e-12 + 30e-12 * 0.95 ** n, -4e-12)[1:] == pytest.approx((30e-12, 0.95), rel=0.01)


@pytest.mark.parametrize("errors, level", [(np.zeros(5), 0.0), (np.zeros(8), float("nan"))])
def test_settling_trend_refuses_what_it_cannot_fit(errors, level):
    with pytest.raises(MeasureError):
        loop.settling_trend(errors, level)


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


def response(bump, cycles=loop.RESPONSE_CYCLES):
    k = np.arange(cycles)
    return bump * 0.9 ** np.maximum(k - 1, 0) * (k > 0)


def test_equal_responses_agree():
    assert loop.agreement_pct(response(5e-12), response(5e-12)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(6e-12, 4e-12), (4e-12, 6e-12)])
def test_agreement_is_the_largest_difference_in_either_order(first, second):
    assert loop.agreement_pct(response(first), response(second)) == pytest.approx(2.0, rel=1e-6)


def test_agreement_sees_an_opposite_sign():
    assert loop.agreement_pct(response(5e-12), response(-5e-12)) == pytest.approx(10.0, rel=1e-6)


def test_agreement_skips_the_first_cycle_after_the_step():
    model = response(5e-12)
    transistor = model.copy()
    transistor[0] -= 100e-12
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


@pytest.mark.parametrize("error", [loop.PRESET_ERROR, loop.HOLD_ERROR])
def test_preset_is_short_of_t_by_the_error(error):
    vc = loop.preset_vc(LINE, PERIOD, VDD, error)
    assert LINE.line_delay(vc) == pytest.approx(PERIOD - error, rel=1e-9)


def test_preset_out_of_the_band_fails():
    with pytest.raises(MeasureError):
        loop.preset_vc(LINE, 5e-9, VDD)


def test_deck_carries_band_preset_release_and_step(tmp_path, kit):
    text = loop.write_deck(tmp_path, 2, 1.234, VDD, loop.total_cycles(), loop.step_edge(), loop.RELEASE_EDGE).read_text()
    assert ".param vpreset=1.2340\n" in text
    assert ".param band0=0\n" in text and ".param band1=1\n" in text
    assert f".param ncycles={loop.total_cycles()}\n" in text
    assert f".param trelease={(loop.RELEASE_EDGE + 0.5) * PERIOD:.6e}\n" in text
    assert "REFERENCE_EDGES" not in text and "d_cosim" not in text
    with pytest.raises(MeasureError):
        loop.write_deck(tmp_path, 4, 1.234, VDD, loop.total_cycles(), loop.step_edge(), loop.RELEASE_EDGE)


def test_short_deck_has_no_step_and_its_own_release(tmp_path, kit):
    text = loop.write_deck(tmp_path, 0, 1.0, VDD, loop.RELEASE_RUN_CYCLES, None, loop.PRESET_RELEASE_EDGE).read_text()
    assert f".param trelease={(loop.PRESET_RELEASE_EDGE + 0.5) * PERIOD:.6e}\n" in text
    assert loop.PRESET_RELEASE_EDGE + 3 <= loop.RELEASE_RUN_CYCLES
    rises = np.array(text.split("pwl(")[1].split(")")[0].replace("\n+ ", " ").split(), dtype=float).reshape(-1, 2)
    assert np.diff(rises[1::4, 0]) == pytest.approx([PERIOD] * (loop.RELEASE_RUN_CYCLES - 1), rel=1e-6)


def test_step_index_skips_an_uneven_start():
    n0 = np.arange(40) * PERIOD
    n0[3:] += 60e-12
    n0[30:] += loop.STEP
    assert loop.step_index(n0, after=20 * PERIOD) == 30
    with pytest.raises(MeasureError):
        loop.step_index(n0)
