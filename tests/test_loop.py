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
# n0 edge k comes at (k + 1) T, so the first n8 edge compared after release leaves from
# n0 edge RELEASE_EDGE - 1, and the held cycles start START_CYCLES later.
FIRST_HELD = loop.RELEASE_EDGE - 1 + loop.START_CYCLES
LAST_WINDOW = STEP_EDGE - 1 - loop.HOLD_WINDOW   # first of the held cycles that the settled start judges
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


def line_error(level=8e-12, start=10e-12, ratio=0.95, ring=0.0, bump=5e-12, cycles=CYCLES, step_edge=STEP_EDGE):
    """Line delay less T for each launching n0 edge (index from 0): a settling from start to
    level, and the step's bump, which settles at the same ratio, on the edges launched from
    the stepped one on."""
    k = np.arange(cycles)
    error = level + (start - level) * ratio ** k + ring * (-1.0) ** k
    if step_edge is None:
        return error
    return error + np.where(k >= step_edge, bump * ratio ** (k - step_edge), 0.0)


def write_run(folder, error=None, level=8e-12, pump=PUMP, dn_first=True, current=-2e-3, flag=None,
              order=True, drop_column=None, cycles=CYCLES, step_edge=STEP_EDGE, late_from=None):
    t = np.arange(0, (cycles + 1) * PERIOD, STEP)
    k = np.arange(cycles)
    n0 = (k + 1) * PERIOD + (0.0 if step_edge is None else np.where(k >= step_edge, loop.STEP, 0.0))
    error = line_error(level=level, cycles=cycles, step_edge=step_edge) if error is None else error
    n8 = n0 + PERIOD + error
    # vc moves at each comparison after release by the pump's share of the error the
    # detector sees
    seen = n8[:-1] - n0[1:]
    vc = 0.9 + np.concatenate([[0.0], np.cumsum(pump * (seen - level) * (n0[1:] > RELEASE))])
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
        "v(early)": np.zeros_like(t),
        "v(late)": np.zeros_like(t) if late_from is None else np.where(t >= late_from, VDD, 0.0),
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
    error = write_run(tmp_path)
    figures, response = evaluate(tmp_path)
    assert figures["locked"] == 1 and figures["held"] == 1 and figures["count_ok"] == 1
    assert figures["sign_ok"] == 1 and figures["window_ok"] == 1
    assert figures["hold_cycles"] == STEP_EDGE - 1 - FIRST_HELD
    assert figures["spe_signed_ps"] == pytest.approx(error[LAST_WINDOW:STEP_EDGE - 1].mean() * 1e12, abs=0.02)
    assert figures["spe_balance_ps"] == pytest.approx(8.0, abs=0.05)
    assert figures["start_offset_ps"] == pytest.approx(
        (error[FIRST_HELD] - error[LAST_WINDOW:STEP_EDGE - 1].mean()) * 1e12, abs=0.02)
    assert figures["held_trend_ps_per_cycle"] == pytest.approx(
        np.polyfit(np.arange(16), error[LAST_WINDOW:STEP_EDGE - 1], 1)[0] * 1e12, abs=1e-4)
    assert figures["pump_gain_uv_per_ps"] == pytest.approx(40.0, rel=1e-3)
    assert figures["dj_ps"] < 0.5
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["trend_rms_ps"] < 0.05
    assert response["vc"].size == response["error"].size == loop.RESPONSE_CYCLES
    assert (tmp_path / "hold.csv").is_file()


def test_static_error_is_the_mean_of_the_last_held_window(tmp_path):
    # A slow start 20 ps under the level puts the mean of all held cycles well under the
    # last window's, where the charge balance still finds the level.
    error = write_run(tmp_path, error=line_error(start=-12e-12, ratio=0.97))
    figures, _ = evaluate(tmp_path)
    window = error[LAST_WINDOW:STEP_EDGE - 1].mean()
    assert error[FIRST_HELD:STEP_EDGE - 1].mean() < window - 2e-12
    assert figures["spe_signed_ps"] == pytest.approx(window * 1e12, abs=0.02)
    assert figures["spe_balance_ps"] == pytest.approx(8.0, abs=0.05)


def test_response_is_the_step_over_the_trend(tmp_path):
    write_run(tmp_path, error=line_error(start=8e-12))
    _, response = evaluate(tmp_path)
    bump = 5e-12 * 0.95 ** np.arange(loop.RESPONSE_CYCLES)
    assert response["error"] == pytest.approx(bump, abs=0.05e-12)
    # The stepped edge's comparison sees the step, and every cycle after it the bump.
    kick = PUMP * (-loop.STEP + np.concatenate([[0.0], np.cumsum(bump)[:-1]]))
    assert response["vc"] == pytest.approx(kick, abs=2e-6)


def test_response_leaves_out_the_settling_of_the_held_cycles(tmp_path):
    write_run(tmp_path, error=line_error(start=11e-12, ratio=0.9))
    _, response = evaluate(tmp_path)
    assert response["error"] == pytest.approx(5e-12 * 0.9 ** np.arange(loop.RESPONSE_CYCLES), abs=0.05e-12)
    assert response["vc"][0] == pytest.approx(-PUMP * loop.STEP, rel=0.02)


def test_negative_error_keeps_its_size(tmp_path):
    write_run(tmp_path, error=line_error(level=-12e-12, start=-12e-12), level=-12e-12)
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
    assert figures["spe_balance_ps"] == pytest.approx(8.0, abs=0.05)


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


# SETTLED START AND TAIL GAIN

@pytest.mark.parametrize("slope", [0.02e-12, -0.004e-12])
def test_held_trend_is_the_slope_of_the_last_window(slope):
    k = np.arange(30)
    # An early settling that the window leaves out, and a ripple of period 8 ten times the
    # slope's change over the window.
    ripple = 2e-12 * np.where(k % 8 < 3, 1.0, -0.5)
    errors = 5e-12 + np.where(k < 14, 2e-12 * 0.5 ** k, 0.0) + slope * k + ripple
    assert loop.held_trend(errors) == pytest.approx(slope, abs=1e-17)


@pytest.mark.parametrize("errors", [np.ones(15) * 1e-12, [1e-12] * 15 + [float("nan")], np.ones((8, 2))])
def test_held_trend_refuses_what_it_cannot_judge(errors):
    with pytest.raises(MeasureError):
        loop.held_trend(errors)


@pytest.mark.parametrize("gain", [62e-6 / 1e-12, -31e-6 / 1e-12])
def test_tail_gain_of_a_known_loop(gain):
    # vc moves by gain times the error of each cycle, and the line answers with a fixed slope.
    error = np.zeros(32)
    vc = np.zeros(32)
    error[0] = 90e-12
    for n in range(31):
        vc[n + 1] = vc[n] + gain * error[n]
        error[n + 1] = error[n] * 0.8
    assert loop.tail_gain({"vc": vc, "error": error}) == pytest.approx(gain, rel=1e-9)


@pytest.mark.parametrize("response", [{"vc": np.zeros(32)}, {"vc": np.zeros(32), "error": np.zeros(32)},
                                      {"vc": np.zeros(31), "error": np.ones(32)}, None])
def test_tail_gain_refuses_what_it_cannot_fit(response):
    with pytest.raises(MeasureError):
        loop.tail_gain(response)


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


def step_response(kick=-5e-3, bump=5e-12, cycles=loop.RESPONSE_CYCLES, shift=0):
    """vc kicked down by the step and back at 0.9 a cycle, and the line error that follows."""
    k = np.arange(cycles) - shift
    return {"vc": np.where(k >= 0, kick * 0.9 ** np.maximum(k, 0), 0.0),
            "error": np.where(k >= 0, bump * 0.9 ** np.maximum(k, 0), 0.0)}


def test_equal_responses_agree():
    assert loop.agreement_pct(step_response(), step_response()) == pytest.approx((0.0, 0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("transistor_scale, model_scale, share", [(1.5, 1.0, 100 / 3), (1.0, 1.5, 50.0)])
def test_scaled_response_gives_its_share(transistor_scale, model_scale, share):
    transistor = step_response(kick=-5e-3 * transistor_scale, bump=5e-12 * transistor_scale)
    model = step_response(kick=-5e-3 * model_scale, bump=5e-12 * model_scale)
    assert loop.agreement_pct(transistor, model) == pytest.approx((share, share, share), rel=1e-6)


def test_one_cycle_late_response_is_caught():
    worst, vc, total = loop.agreement_pct(step_response(), step_response(shift=1))
    assert vc == pytest.approx(100.0, rel=1e-6)
    total_t = np.cumsum(step_response()["error"])
    assert total == pytest.approx(5e-12 / total_t.max() * 100, rel=1e-6)
    assert worst == vc


def test_opposite_sign_is_twice_the_response():
    flipped = {key: -value for key, value in step_response().items()}
    assert loop.agreement_pct(step_response(), flipped) == pytest.approx((200.0, 200.0, 200.0), rel=1e-6)


@pytest.mark.parametrize("vc_scale, error_scale", [(1.1, 1.3), (1.3, 1.1)])
def test_agreement_takes_the_worse_part(vc_scale, error_scale):
    transistor = step_response()
    model = {"vc": transistor["vc"] / vc_scale, "error": transistor["error"] / error_scale}
    worst, vc, total = loop.agreement_pct(transistor, model)
    assert vc == pytest.approx((1 - 1 / vc_scale) * 100, rel=1e-6)
    assert total == pytest.approx((1 - 1 / error_scale) * 100, rel=1e-6)
    assert worst == max(vc, total)


SHORT = loop.RESPONSE_CYCLES - 1


@pytest.mark.parametrize("transistor, model", [
    (step_response(), {"vc": step_response()["vc"]}),
    (step_response(), step_response()["vc"]),
    (step_response(), {"vc": step_response()["vc"][:-1], "error": step_response()["error"]}),
    (step_response(cycles=SHORT), step_response(cycles=SHORT)),
    (step_response(), {"vc": np.full(loop.RESPONSE_CYCLES, np.nan), "error": step_response()["error"]}),
])
def test_garbled_responses_fail(transistor, model):
    with pytest.raises(MeasureError):
        loop.agreement_pct(transistor, model)


def test_response_without_a_step_fails():
    with pytest.raises(MeasureError, match="no response"):
        loop.agreement_pct(step_response(kick=0.0, bump=0.0), step_response())


def test_model_response_differs_by_its_own_share():
    assert loop.response_share_pct([4.0, 2.0, 1.0], [3.0, 2.0, 1.0]) == pytest.approx(25.0)
    assert loop.response_share_pct([3.0, 2.0, 1.0], [4.0, 2.0, 1.0]) == pytest.approx(100 / 3)


# FIRST RUN FROM LOCK

LINE = model.BandFit(0.3, 1.7, (math.log(250.0) + 0.36, -0.6, 0.0, 0.0), 0.0)
PROBE_CYCLES = loop.probe_cycles()


def write_probe(folder, level=12e-12, start=-20e-12, ratio=0.93, cycles=PROBE_CYCLES, **options):
    error = line_error(level=level, start=start, ratio=ratio, cycles=cycles, step_edge=None)
    write_run(folder, error=error, level=level, cycles=cycles, step_edge=None, **options)
    return error


def test_probe_gives_its_first_error_and_balance(tmp_path):
    error = write_probe(tmp_path)
    found = loop.evaluate_probe(tmp_path, VDD)
    assert found["error"] == pytest.approx(error[FIRST_HELD - loop.START_CYCLES], abs=0.02e-12)
    assert found["vc"] == pytest.approx(0.9, abs=1e-6)
    assert found["balance"] == pytest.approx(12e-12, abs=0.05e-12)
    assert found["slope"] == pytest.approx(PUMP, rel=1e-3)


@pytest.mark.parametrize("level", [12e-12, -25e-12])
def test_represet_moves_the_line_by_the_balance(tmp_path, level):
    write_probe(tmp_path, level=level)
    found = loop.evaluate_probe(tmp_path, VDD)
    vc = loop.represet_vc(LINE, found["vc"], found["error"], found["balance"], VDD)
    assert LINE.line_delay(vc) - LINE.line_delay(0.9) == pytest.approx(level - found["error"], abs=0.05e-12)
    assert (vc < 0.9) == (level > found["error"])


def test_represet_follows_the_fitted_line_not_its_tangent():
    bent = model.BandFit(0.3, 1.7, (math.log(250.0) + 0.36, -0.6, -0.2, 0.0), 0.0)
    vc = loop.represet_vc(bent, 1.0, -20e-12, 20e-12, VDD)
    assert bent.line_delay(vc) - bent.line_delay(1.0) == pytest.approx(40e-12, rel=1e-6)
    assert vc != pytest.approx(1.0 + 40e-12 / bent.line_gain(1.0), abs=1e-4)


@pytest.mark.parametrize("error, target", [(0.0, PERIOD / 3), (float("nan"), 0.0), (0.0, -PERIOD / 3)])
def test_represet_refuses_a_balance_it_cannot_reach(error, target):
    with pytest.raises(MeasureError):
        loop.represet_vc(LINE, 0.9, error, target, VDD)


def test_probe_too_short_for_its_balance_fails(tmp_path):
    write_probe(tmp_path, cycles=PROBE_CYCLES - 3)
    with pytest.raises(MeasureError, match="of the"):
        loop.evaluate_probe(tmp_path, VDD)


def test_probe_without_vc_fails(tmp_path):
    write_probe(tmp_path, drop_column="v(xdut.vc)")
    with pytest.raises((MeasureError, KeyError)):
        loop.evaluate_probe(tmp_path, VDD)


def test_probe_with_flat_errors_fails(tmp_path):
    write_probe(tmp_path, start=12e-12)
    with pytest.raises(MeasureError):
        loop.evaluate_probe(tmp_path, VDD)


# SUPPLY STEP

@pytest.mark.parametrize("peak, side, margin", [
    (80e-12, "late", 20.0), (-40e-12, "early", 20.0), (110e-12, "late", -10.0), (-20e-12, "early", 60.0),
])
def test_supply_margin_takes_the_side_of_the_peak(peak, side, margin):
    assert loop.supply_margin_pct(peak, {"early": 50e-12, "late": 100e-12}) == (side, pytest.approx(margin))


@pytest.mark.parametrize("peak, window", [
    (80e-12, {"early": 50e-12}), (-80e-12, {"early": 0.0, "late": 100e-12}), (float("nan"), {"early": 1, "late": 1}),
    (80e-12, None), (80e-12, {"early": 50e-12, "late": "100e-12"}), (80e-12, {"early": 50e-12, "late": True}),
])
def test_supply_margin_refuses_what_it_cannot_judge(peak, window):
    with pytest.raises(MeasureError):
        loop.supply_margin_pct(peak, window)


SUPPLY_CYCLES = CYCLES + loop.SUPPLY_CYCLES
SUPPLY_START = loop.supply_start()


def supply_error(peak=70e-12, at=4, cycles=SUPPLY_CYCLES):
    """Settled line with the step response, and a bump that peaks 'at' cycles after the
    first n8 edge compared after the start of the ramp, which leaves from n0 edge CYCLES - 2."""
    error = line_error(start=8e-12, cycles=cycles)
    k = np.arange(cycles) - (CYCLES - 2 + at)
    return error + peak * np.exp(-0.5 * (k / 2.0) ** 2)


@pytest.mark.parametrize("peak", [70e-12, -55e-12])
def test_supply_step_peak_and_its_cycle(tmp_path, peak):
    error = supply_error(peak)
    write_run(tmp_path, error=error, cycles=SUPPLY_CYCLES, late_from=SUPPLY_START + 3 * PERIOD)
    found = loop.evaluate_supply_step(tmp_path, VDD, SUPPLY_START)
    assert found["peak"] == pytest.approx(error[CYCLES - 2 + 4], abs=0.05e-12)
    assert found["peak"] == pytest.approx(8e-12 + peak, abs=1.5e-12)
    assert found["cycle"] == 4
    assert found["late"] == 1 and found["early"] == 0


def test_supply_step_still_growing_at_the_end_fails(tmp_path):
    write_run(tmp_path, error=supply_error(at=loop.SUPPLY_CYCLES - 2), cycles=SUPPLY_CYCLES)
    with pytest.raises(MeasureError, match="still grows"):
        loop.evaluate_supply_step(tmp_path, VDD, SUPPLY_START)


def test_supply_step_after_the_end_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasureError, match="cycles after the supply step"):
        loop.evaluate_supply_step(tmp_path, VDD, SUPPLY_START)


def test_supply_step_without_the_sampler_flags_fails(tmp_path):
    write_run(tmp_path, error=supply_error(), cycles=SUPPLY_CYCLES, drop_column="v(late)")
    with pytest.raises((MeasureError, KeyError)):
        loop.evaluate_supply_step(tmp_path, VDD, SUPPLY_START)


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
    assert ".param fref=6.000000e+08\n" in text
    assert "REFERENCE_EDGES" not in text and "d_cosim" not in text
    slow = loop.write_deck(tmp_path, 3, 1.0, VDD, loop.total_cycles(40), loop.step_edge(40), loop.RELEASE_EDGE,
                           1 / 300e6).read_text()
    assert ".param fref=3.000000e+08\n" in slow
    assert f"{(loop.RELEASE_EDGE + 1 + 40) / 300e6 + loop.STEP:.6e} 0 " in slow
    with pytest.raises(MeasureError):
        loop.write_deck(tmp_path, 4, 1.234, VDD, loop.total_cycles(), loop.step_edge(), loop.RELEASE_EDGE)


def test_short_deck_has_no_step_and_its_own_release(tmp_path, kit):
    text = loop.write_deck(tmp_path, 0, 1.0, VDD, loop.RELEASE_RUN_CYCLES, None, loop.PRESET_RELEASE_EDGE).read_text()
    assert f".param trelease={(loop.PRESET_RELEASE_EDGE + 0.5) * PERIOD:.6e}\n" in text
    assert loop.PRESET_RELEASE_EDGE + 3 <= loop.RELEASE_RUN_CYCLES
    rises = np.array(text.split("vref ref_src 0 pwl(")[1].split(")")[0].replace("\n+ ", " ").split(),
                     dtype=float).reshape(-1, 2)
    assert np.diff(rises[1::4, 0]) == pytest.approx([PERIOD] * (loop.RELEASE_RUN_CYCLES - 1), rel=1e-6)


def test_deck_without_a_supply_step_ramps_after_its_end(tmp_path, kit):
    text = loop.write_deck(tmp_path, 1, 1.0, VDD, 20, None, loop.RELEASE_EDGE).read_text()
    assert f".param tsupply={21 * PERIOD:.6e}\n" in text and ".param vstep=1.8000\n" in text


def test_deck_carries_the_supply_step(tmp_path, kit):
    start = loop.supply_start()
    text = loop.write_deck(tmp_path, 1, 1.0, VDD, SUPPLY_CYCLES, loop.step_edge(), loop.RELEASE_EDGE,
                           supply=(start, loop.SUPPLY_STEP)).read_text()
    assert f".param tsupply={start:.6e}\n" in text and ".param vstep=1.7100\n" in text
    assert f".param tramp={loop.SUPPLY_RAMP:.6e}\n" in text
    assert start >= (loop.step_edge() + loop.RESPONSE_CYCLES + 1) * PERIOD


@pytest.mark.parametrize("supply", [(0.0, -0.05), (SUPPLY_CYCLES * PERIOD, -0.05), (1e-8, 0.5), (1e-8, 0.0)])
def test_deck_refuses_a_supply_step_it_cannot_carry(tmp_path, kit, supply):
    with pytest.raises(MeasureError):
        loop.write_deck(tmp_path, 1, 1.0, VDD, SUPPLY_CYCLES, None, loop.RELEASE_EDGE, supply=supply)


def test_step_index_skips_an_uneven_start():
    n0 = np.arange(40) * PERIOD
    n0[3:] += 60e-12
    n0[30:] += loop.STEP
    assert loop.step_index(n0, after=20 * PERIOD) == 30
    with pytest.raises(MeasureError):
        loop.step_index(n0)
