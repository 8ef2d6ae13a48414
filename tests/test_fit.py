import json
import math
from pathlib import Path

import numpy as np
import pytest

from kotlane import fit
from kotlane.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12


# NGSPICE OUTPUT

def test_window_log_gives_both_edges():
    text = (CASES / "fit_window.log").read_text()
    found = fit.read_figures(text, ["window_early_ps", "window_late_ps"], "window.log")
    assert found == {"window_early_ps": 92.5781, "window_late_ps": 90.2343}


@pytest.mark.parametrize("name, message", [
    ("fit_window_unbracketed.log", "not a number"),
    ("fit_window_truncated.log", "no value for window_late_ps"),
])
def test_window_log_without_a_number_fails(name, message):
    text = (CASES / name).read_text()
    with pytest.raises(MeasureError, match=message):
        fit.read_figures(text, ["window_early_ps", "window_late_ps"], name)


def test_figure_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        fit.read_figures("cap_f = 1e-12\ncap_f = 2e-12\n", ["cap_f"], "cap.log")


def test_monitor_ports_follow_continuation_lines():
    text = (CASES / "fit_vc_mon_inner.spice").read_text()
    ports = fit.subckt_ports(text, "vc_mon")
    assert ports == ["vc", "vc_low", "vc_high", "vc_in_low", "vc_in_high", "ibias", "vdd", "vss"]
    lines, flags = fit.monitor_lines(ports)
    assert lines.splitlines()[0] == "Xmon vc vc_low vc_high vc_in_low vc_in_high imon vdd 0 vc_mon"
    assert flags == ["vc_low", "vc_high", "vc_in_low", "vc_in_high"]


def test_monitor_without_inner_pair_has_two_flags():
    ports = fit.subckt_ports((CASES / "fit_vc_mon_outer.spice").read_text(), "vc_mon")
    lines, flags = fit.monitor_lines(ports)
    assert lines.splitlines()[0] == "Xmon vc vc_low vc_high imon vdd 0 vc_mon"
    assert flags == ["vc_low", "vc_high"]


def test_monitor_missing_or_unknown_port_fails():
    with pytest.raises(MeasureError, match="no .subckt vc_mon"):
        fit.subckt_ports((CASES / "fit_vc_mon_outer.spice").read_text(), "vc_monitor")
    with pytest.raises(MeasureError, match="does not know"):
        fit.monitor_lines(["vc", "vc_low", "vc_high", "vc_mid", "ibias", "vdd", "vss"])
    with pytest.raises(MeasureError, match="no port ibias"):
        fit.monitor_lines(["vc", "vc_low", "vc_high", "vdd", "vss"])


# LINE

def test_known_edge_pair_gives_cell_delay():
    assert fit.cell_delay_ps(CASES / "fit_line_known.txt", 0.9) == pytest.approx(200.0, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("fit_line_swapped.txt", "before the n0 edge"),
    ("fit_line_no_edge.txt", "no rise crossing"),
    ("fit_line_missing.txt", "no such file"),
])
def test_broken_line_run_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        fit.cell_delay_ps(CASES / name, 0.9)


def test_line_that_starts_high_fails():
    t = np.linspace(0, 2 * NS, 201)
    high = np.full_like(t, 1.8)
    with pytest.raises(MeasureError, match="does not start low"):
        fit.edge_delay(t, np.interp(t, [NS, 1.04 * NS], [0, 1.8]), high, 0.9)


def band(delay_at_0v55, slope):
    """Band table with delay = delay_at_0v55 * exp(-slope * (vc - 0.55))."""
    vc = list(fit.LINE_VC)
    return {"vc": vc, "cell_ps": [delay_at_0v55 * math.exp(-slope * (x - 0.55)) for x in vc]}


def test_log_interpolation_is_exact_on_an_exponential_band():
    table = band(300.0, 1.2)
    assert fit.log_delay_at(table["vc"], table["cell_ps"], 0.93) == pytest.approx(300 * math.exp(-1.2 * 0.38))
    with pytest.raises(MeasureError, match="outside the band table"):
        fit.log_delay_at(table["vc"], table["cell_ps"], 1.5)


def test_lock_point_takes_the_fastest_band_inside_the_window():
    # Band 0 holds 208 ps only below the window, bands 1 and 2 hold it inside.
    bands = [band(210.0, 0.5), band(280.0, 0.6), band(330.0, 0.5), band(600.0, 0.9)]
    window = (0.6, 1.27)
    index, vc = fit.lock_point(bands, window, 208.0)
    assert index == 1
    assert vc == pytest.approx(0.55 + math.log(280 / 208) / 0.6, abs=1e-9)

    # The same two bands in the other order: the faster one is still taken.
    index, vc = fit.lock_point([bands[2], bands[1]], window, 208.0)
    assert index == 1


def test_lock_point_outside_every_band_fails():
    with pytest.raises(MeasureError, match="no band reaches"):
        fit.lock_point([band(150.0, 0.5), band(180.0, 0.5)], (0.6, 1.27), 208.0)


def test_lock_point_on_a_rising_band_fails():
    rising = {"vc": list(fit.LINE_VC), "cell_ps": [230, 205, 215, 210, 205, 200, 195]}
    with pytest.raises(MeasureError, match="does not fall"):
        fit.lock_point([rising], (0.6, 1.27), 208.0)


def test_drift_signs_and_scale():
    supply, tc = fit.drift(200.0, 198.4, 200.06)
    assert supply == pytest.approx(-0.8, abs=1e-9)
    assert tc == pytest.approx(-30.0, abs=1e-6)
    supply, tc = fit.drift(200.0, 201.0, 199.8)
    assert supply == pytest.approx(0.5, abs=1e-9)
    assert tc == pytest.approx(100.0, abs=1e-6)
    with pytest.raises(MeasureError, match="not a positive number"):
        fit.drift(200.0, float("nan"), 200.0)


# BIAS POLE

def test_bias_file_gives_known_time_constants():
    wave = read_wrdata(CASES / "fit_bias_known.txt")
    tau, tau_n, tau_p = fit.bias_tau(wave["time"], wave["v(vcn)"], wave["v(vcp)"], fit.BIAS_T_STEP)
    assert tau_n == pytest.approx(6 * NS, rel=0.005)
    assert tau_p == pytest.approx(4 * NS, rel=0.005)

    # The mean response reaches 1 - 1/e where the two exponentials average to it.
    grid = np.linspace(4 * NS, 6 * NS, 200001)
    mean = 1 - (np.exp(-grid / (6 * NS)) + np.exp(-grid / (4 * NS))) / 2
    assert tau == pytest.approx(grid[np.argmax(mean >= 1 - math.exp(-1))], rel=0.005)


def test_bias_time_constant_does_not_depend_on_the_node_order():
    wave = read_wrdata(CASES / "fit_bias_known.txt")
    one = fit.bias_tau(wave["time"], wave["v(vcn)"], wave["v(vcp)"], fit.BIAS_T_STEP)
    other = fit.bias_tau(wave["time"], wave["v(vcp)"], wave["v(vcn)"], fit.BIAS_T_STEP)
    assert one[0] == pytest.approx(other[0])
    assert (one[1], one[2]) == pytest.approx((other[2], other[1]))


def test_unsettled_or_still_bias_fails():
    t = np.linspace(0, 62 * NS, 2000)
    after = np.clip(t - fit.BIAS_T_STEP, 0, None)
    slow = 0.9 + 0.02 * (1 - np.exp(-after / (40 * NS)))
    with pytest.raises(MeasureError, match="not settled"):
        fit.normalised_step(t, slow, fit.BIAS_T_STEP)
    with pytest.raises(MeasureError, match="moved by only"):
        fit.normalised_step(t, np.full_like(t, 0.9), fit.BIAS_T_STEP)


# DETECTOR

def pulses(t, edges, delay, width, rise=30 * PS):
    corners, values = [t[0] - 1.0], [0.0]
    for edge in edges:
        start = edge + delay
        corners += [start, start + rise, start + width, start + width + rise]
        values += [0.0, 1.8, 1.8, 0.0]
    return np.interp(t, corners, values)


def clocks(t, edges, rise=30 * PS):
    corners, values = [t[0] - 1.0], [0.0]
    for edge in edges:
        corners += [edge, edge + rise, edge + 0.8 * NS, edge + 0.8 * NS + rise]
        values += [0.0, 1.8, 1.8, 0.0]
    return np.interp(t, corners, values)


def test_detector_timing_known_pulses():
    t = np.arange(0, 7 * NS, 1 * PS)
    edges = [0.5 * NS + k * 1.6667 * NS for k in range(4)]
    ref = clocks(t, edges)
    # The clock crosses mid-rail 15 ps after its edge, the outputs 15 ps after their start.
    up = pulses(t, edges, 190 * PS, 180 * PS)
    dn = pulses(t, edges, 170 * PS, 160 * PS)
    timing = fit.detector_timing(t, ref, ref, up, dn, 0.9)
    assert timing["pulse_ps"] == pytest.approx(180.0, abs=0.1)
    assert timing["delay_up_ps"] == pytest.approx(190.0, abs=0.1)
    assert timing["delay_dn_ps"] == pytest.approx(170.0, abs=0.1)
    assert timing["delay_ps"] == pytest.approx(180.0, abs=0.1)

    swapped = fit.detector_timing(t, ref, ref, dn, up, 0.9)
    assert swapped["pulse_ps"] == pytest.approx(180.0, abs=0.1)
    assert swapped["pulse_up_ps"] == pytest.approx(160.0, abs=0.1)


def test_detector_without_dn_pulse_fails():
    t = np.arange(0, 7 * NS, 1 * PS)
    edges = [0.5 * NS + k * 1.6667 * NS for k in range(4)]
    ref = clocks(t, edges)
    with pytest.raises(MeasureError, match="dn:"):
        fit.detector_timing(t, ref, ref, pulses(t, edges, 190 * PS, 180 * PS), np.zeros_like(t), 0.9)


# MONITOR

def triangle():
    t = np.linspace(0, 31e-6, 31001)
    vc = np.interp(t, [0, 15.5e-6, 31e-6], [0.45, 1.45, 0.45])
    return t, vc


def flag(vc, rising, trip, release):
    """Flag of a comparator with hysteresis, high once vc passes trip, low past release."""
    out, state = np.zeros_like(vc), vc[0] < trip if not rising else vc[0] > trip
    for k, level in enumerate(vc):
        if rising:
            state = level >= trip or (state and level > release)
        else:
            state = level <= trip or (state and level < release)
        out[k] = 1.8 if state else 0.0
    return out


def test_trip_points_of_all_four_flags():
    t, vc = triangle()
    flags = {
        "vc_low": flag(vc, False, 0.597, 0.633),
        "vc_high": flag(vc, True, 1.306, 1.271),
        "vc_in_low": flag(vc, False, 0.697, 0.735),
        "vc_in_high": flag(vc, True, 1.205, 1.167),
    }
    trips = fit.trip_points(t, vc, flags, 0.9)
    expected = {"low": 0.597, "low_release": 0.633, "high": 1.306, "high_release": 1.271,
                "in_low": 0.697, "in_low_release": 0.735, "in_high": 1.205, "in_high_release": 1.167}
    assert trips == pytest.approx(expected, abs=1e-3)


def test_flag_that_asserts_on_the_wrong_ramp_fails():
    t, vc = triangle()
    with pytest.raises(MeasureError, match="asserts while vc is rising"):
        fit.trip_points(t, vc, {"vc_low": flag(vc, True, 1.306, 1.271)}, 0.9)


def test_chattering_or_silent_flag_fails():
    t, vc = triangle()
    chatter = flag(vc, True, 1.306, 1.271)
    chatter[(t > 20e-6) & (t < 20.1e-6)] = 1.8
    with pytest.raises(MeasureError, match="switches 4 times"):
        fit.trip_points(t, vc, {"vc_high": chatter}, 0.9)
    with pytest.raises(MeasureError, match="vc_in_high"):
        fit.trip_points(t, vc, {"vc_in_high": np.zeros_like(vc)}, 0.9)


# MONITOR AT SEARCH SLEW

SLOW_TRIPS = {"low": 0.597, "low_release": 0.633, "high": 1.306, "high_release": 1.271,
              "in_low": 0.697, "in_low_release": 0.735, "in_high": 1.205, "in_high_release": 1.167}
DELAYS_NS = {"low": 27.0, "low_release": 24.5, "high": 30.0, "high_release": 31.0,
             "in_low": 22.0, "in_low_release": 15.0, "in_high": 27.0, "in_high_release": 16.0}


def fast_triangle():
    """vc from 0.3 V up to 1.65 V and back at 4 mV/ns."""
    t = np.arange(0, 700 * NS, 0.1 * NS)
    return t, np.interp(t, [0, 337.5 * NS, 675 * NS], [0.3, 1.65, 0.3])


def passing(t, vc, level, rising):
    """Time at which the triangle passes level on its rising or falling ramp."""
    top = int(np.argmax(vc))
    if rising:
        return float(np.interp(level, vc[:top + 1], t[:top + 1]))
    return float(np.interp(-level, -vc[top:], t[top:]))


def delayed_flag(t, vc, net, delays=DELAYS_NS, trips=SLOW_TRIPS):
    """A flag that switches the given delay after vc passes each of its slow trips."""
    trip, release, direction = fit.FLAGS[net]
    rising = direction == "rising"
    on = passing(t, vc, trips[trip], rising) + delays[trip] * NS
    off = passing(t, vc, trips[release], not rising) + delays[release] * NS
    if rising:
        return np.interp(t, [on, on + 0.2 * NS, off, off + 0.2 * NS], [0, 1.8, 1.8, 0])
    return np.interp(t, [off, off + 0.2 * NS, on, on + 0.2 * NS], [1.8, 0, 0, 1.8])


def test_trip_delays_on_both_ramps():
    t, vc = fast_triangle()
    flags = {net: delayed_flag(t, vc, net) for net in fit.FLAGS}
    delays = fit.trip_delays(t, vc, flags, 0.9, SLOW_TRIPS)
    assert {name: value / NS for name, value in delays.items()} == pytest.approx(DELAYS_NS, abs=0.15)

    # The fast trips lie 4 mV/ns times the delay beyond the slow ones, outwards on each ramp.
    fast = fit.trip_points(t, vc, flags, 0.9)
    assert fast["high"] == pytest.approx(1.306 + 0.004 * 30.0, abs=1e-3)
    assert fast["high_release"] == pytest.approx(1.271 - 0.004 * 31.0, abs=1e-3)
    assert fast["low"] == pytest.approx(0.597 - 0.004 * 27.0, abs=1e-3)
    assert fast["low_release"] == pytest.approx(0.633 + 0.004 * 24.5, abs=1e-3)


def test_flag_ahead_of_its_trip_or_past_the_turn_fails():
    t, vc = fast_triangle()
    early = dict(DELAYS_NS, high=-2.0)
    with pytest.raises(MeasureError, match="before vc passes its high trip"):
        fit.trip_delays(t, vc, {"vc_high": delayed_flag(t, vc, "vc_high", early)}, 0.9, SLOW_TRIPS)
    late = dict(DELAYS_NS, high=120.0)
    with pytest.raises(MeasureError, match="asserts after vc has turned"):
        fit.trip_delays(t, vc, {"vc_high": delayed_flag(t, vc, "vc_high", late)}, 0.9, SLOW_TRIPS)


def test_chattering_flag_or_missing_trip_fails():
    t, vc = fast_triangle()
    chatter = delayed_flag(t, vc, "vc_in_high")
    chatter[(t > 500 * NS) & (t < 501 * NS)] = 1.8
    with pytest.raises(MeasureError, match="switches 2 times"):
        fit.trip_delays(t, vc, {"vc_in_high": chatter}, 0.9, SLOW_TRIPS)
    trips = dict(SLOW_TRIPS, in_low=fit.INNER_PAIR_MISSING)
    with pytest.raises(MeasureError, match="no trip in_low"):
        fit.trip_delays(t, vc, {"vc_in_low": delayed_flag(t, vc, "vc_in_low")}, 0.9, trips)


def test_monitor_delays_from_the_fast_run(tmp_path):
    t, vc = fast_triangle()
    columns = {"time": t, "v(vc)": vc, **{f"v({net})": delayed_flag(t, vc, net) for net in fit.FLAGS}}
    np.savetxt(tmp_path / "monitor_fast.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")
    delays, fast = fit.monitor_delays(fit.Runner(tmp_path), 1.8, SLOW_TRIPS)
    assert delays == pytest.approx(DELAYS_NS, abs=0.15)
    assert fast["fast_trip_in_high_v"] == pytest.approx(1.205 + 0.004 * 27.0, abs=1e-3)

    # Without the inner pair its delays are marked, as its trips are.
    outer = {name: value for name, value in columns.items() if "vc_in_" not in name}
    np.savetxt(tmp_path / "monitor_fast.txt", np.column_stack(list(outer.values())),
               header=" ".join(outer), comments="")
    delays, _ = fit.monitor_delays(fit.Runner(tmp_path), 1.8, SLOW_TRIPS)
    assert delays["in_low"] == fit.INNER_PAIR_MISSING and delays["high"] == pytest.approx(30.0, abs=0.15)


def test_monitor_delays_without_the_fast_run_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        fit.monitor_delays(fit.Runner(tmp_path), 1.8, SLOW_TRIPS)


# PUMP

def test_pump_file_gives_known_currents():
    pump = fit.pump_table(CASES / "fit_pump_known.txt")
    assert pump["vc"] == list(fit.PUMP_VC)
    assert pump["up_ua"][0] == pytest.approx(70.0)
    assert pump["up_ua"][-1] == pytest.approx(67.8)
    assert pump["dn_ua"][-1] == pytest.approx(70.4)


@pytest.mark.parametrize("name, message", [
    ("fit_pump_sign.txt", "not positive"),
    ("fit_pump_short.txt", "vc points"),
    ("fit_pump_missing.txt", "no such file"),
])
def test_broken_pump_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        fit.pump_table(CASES / name)


# PUMP CHARGE

def test_feedback_edges_follow_each_error():
    errors = [25 * PS, -25 * PS, 0.0]
    text = fit.feedback_edges(1.8, errors)
    values = [float(x) for x in text.replace("\n+", " ").split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [time for (time, level), (_, following) in zip(points, points[1:]) if level == 0 and following == 1.8]
    expected = [fit.CHARGE_START + k * fit.CHARGE_PERIOD + error for k, error in enumerate(errors)]
    assert rises == pytest.approx(expected, abs=1e-15)
    with pytest.raises(MeasureError, match="does not fit"):
        fit.feedback_edges(1.8, [0.6 * NS])
    with pytest.raises(MeasureError, match="no phase errors"):
        fit.feedback_edges(1.8, [])


def cycles(errors, charges, period=fit.CHARGE_PERIOD, start=fit.CHARGE_START):
    """n0, n8 and the vc current of cycles with known errors and charges, each charge a
    100 ps pulse 300 ps after its n0 edge."""
    t = np.arange(0, start + (len(errors) - 0.4) * period, 1 * PS)
    n0 = [start + k * period for k in range(len(errors))]
    n8 = [edge + error for edge, error in zip(n0, errors)]
    corners, values = [-1.0], [0.0]
    for edge, charge in zip(n0, charges):
        corners += [edge + 300 * PS, edge + 301 * PS, edge + 400 * PS, edge + 401 * PS]
        values += [0.0, charge / (100 * PS), charge / (100 * PS), 0.0]
    return t, clocks(t, n0, fit.LINE_RISE), clocks(t, n8, fit.LINE_RISE), np.interp(t, corners, values)


def test_charge_cycles_of_known_runs():
    errors = [15 * PS, 17 * PS, 13 * PS, 19 * PS]
    charges = [0.0, 0.13e-15, -0.12e-15, 0.25e-15]
    t, n0, n8, current = cycles(errors, charges)
    found_errors, found_charges = fit.charge_cycles(t, n0, n8, current, 0.9)
    assert found_errors == pytest.approx(errors, abs=0.01 * PS)
    assert found_charges == pytest.approx(charges, abs=0.002e-15)

    # The n8 edge ahead of n0 gives the error its sign.
    swapped = fit.charge_cycles(t, n8, n0, current, 0.9)[0]
    assert swapped == pytest.approx([-error for error in errors], abs=0.01 * PS)


def test_charge_cycles_of_broken_runs_fail():
    t, n0, n8, current = cycles([0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError, match="same length"):
        fit.charge_cycles(t, n0, n8, current[:-1], 0.9)
    with pytest.raises(MeasureError, match="quarter period"):
        fit.charge_cycles(t, n0, np.roll(n8, int(fit.CHARGE_PERIOD / 2 / PS)), current, 0.9)
    with pytest.raises(MeasureError, match="no rise crossing"):
        fit.charge_cycles(t, n0, np.zeros_like(t), current, 0.9)


@pytest.mark.parametrize("gain, offset", [(62.8e-6, 15.1 * PS), (125.6e-6, 15.1 * PS), (62.8e-6, -15.1 * PS)])
def test_charge_line_of_a_known_straight_line(gain, offset):
    steps = np.array([2, -2, 4, -4, 2, -2]) * PS
    errors = offset + 0.4 * PS + steps
    found = fit.charge_line(errors, gain * (errors - offset))
    assert found == pytest.approx((gain, offset), rel=1e-6, abs=1e-16)


@pytest.mark.parametrize("errors, charges, message", [
    ([1 * PS, 2 * PS, 3 * PS], [0.1e-15, 0.2e-15, 0.3e-15], "keeps one sign"),
    ([1 * PS, 2 * PS, 3 * PS], [0.1e-15, -0.1e-15, -0.3e-15], "swapped"),
    ([1 * PS, 2 * PS], [-0.1e-15, 0.1e-15], "cannot be fitted"),
    ([1 * PS, 2 * PS, float("nan")], [-0.1e-15, 0.1e-15, 0.2e-15], "not finite"),
    ([2 * PS, 2 * PS, 2 * PS], [-0.1e-15, 0.1e-15, 0.2e-15], "do not vary"),
])
def test_charge_line_refuses_what_it_cannot_fit(errors, charges, message):
    with pytest.raises(MeasureError, match=message):
        fit.charge_line(errors, charges)


def test_pump_curve_runs_again_around_a_zero_that_the_coarse_line_misses(monkeypatch, tmp_path):
    runs = []

    def fake_run(runner, vdd, vc, errors, tmax, part, period, start, edges):
        assert edges == (250e-12, 150e-12)
        runs.append((part, list(errors), tmax, period, start))
        # 180 uA within 8 ps of the zero and 60 uA beyond, so that the coarse line misses it.
        x = np.array(errors) - 15.1 * PS
        inside = np.clip(x, -8 * PS, 8 * PS)
        return np.array(errors), 180e-6 * inside + 60e-6 * (x - inside)

    monkeypatch.setattr(fit, "charge_run", fake_run)
    monkeypatch.setattr(fit, "line_edges", lambda runner, vdd, band, vc, period, part: (250e-12, 150e-12))
    curve = fit.pump_curve(fit.Runner(tmp_path), 1.8, 2, 0.9912, 1 / 300e6, "charge300")
    assert [run[0] for run in runs] == ["charge300_coarse", "charge300_0", "charge300_1"]
    first = runs[1][1][fit.CURVE_SKIP:]
    assert abs(first[0] - 15.1 * PS) > fit.RECENTRE_PS * PS
    assert runs[2][1][0] == pytest.approx(15.1 * PS, abs=fit.RECENTRE_PS * PS)
    assert all(run[3] == pytest.approx(1 / 300e6) and run[4] == pytest.approx(0.6 / 300e6) for run in runs)
    assert runs[0][2] > runs[1][2]
    assert curve["offset_ps"] == pytest.approx(15.1, abs=0.01)
    assert curve["gain_ua"] == pytest.approx(180.0, abs=0.01)
    assert curve["chord_up_ua"] == pytest.approx(60.0, abs=0.01)
    assert curve["reach_up_ps"] == pytest.approx(8.0, abs=0.01)
    assert curve["linearity_dn"] == pytest.approx(3.0, abs=1e-3)
    assert curve["vc_v"] == 0.991 and curve["runs"] == 2
    assert (curve["rise_ps"], curve["fall_ps"]) == (250.0, 150.0)
    assert (tmp_path / "charge300.csv").is_file()


class FileRunner(fit.Runner):
    """Reads what a run would have written, from the folder it is given."""

    def run(self, part, template, values=None, replace=None, includes=0):
        self.compose(template, values, replace)
        return ""


def test_charge_file_without_the_current_fails():
    with pytest.raises(MeasureError, match="no column i\\(vhold\\)"):
        fit.charge_run(FileRunner(CASES), 1.8, 0.99, [0.0, 0.0, 0.0], 5 * PS, "fit_charge_no_current")


# DECKS

class Composed(Exception):
    pass


class DryRunner(fit.Runner):
    """Composes each deck and stops before ngspice."""

    def __init__(self, run_dir):
        super().__init__(run_dir)
        self.text = None

    def run(self, part, template, values=None, replace=None, includes=0):
        self.text = self.compose(template, values, replace)
        raise Composed


def test_line_decks_take_the_points_and_cases(tmp_path):
    runner = DryRunner(tmp_path)
    with pytest.raises(Composed):
        fit.line_table(runner, 1.8)
    assert "foreach band 0 1 2 3\n" in runner.text
    assert "foreach control 1.450 1.300 1.150 1.000 0.850 0.700 0.550\n" in runner.text
    assert f".param tmax={fit.TMAX_TABLE}\n" in runner.text

    with pytest.raises(Composed):
        fit.line_drift(runner, 1.8, 2, 0.9512)
    assert "foreach case nominal supply_high cold\n" in runner.text
    assert "foreach band 2\n" in runner.text
    assert "foreach control 0.951\n" in runner.text


def test_deck_constants_match_the_fit():
    line = (fit.DECKS / "line.sp").read_text()
    assert f"{1 + fit.SUPPLY_STEP:g} * $supply" in line
    assert f"$temp_now - {fit.COOLER_K:g}" in line
    pump = (fit.DECKS / "pump.sp").read_text()
    assert "dc Vvc 0.4 1.5 0.1\n" in pump
    bias = (fit.DECKS / "bias.sp").read_text()
    assert "pwl(0 {vstart} 2n {vstart} 2.02n {vstart + vstep})" in bias


def test_monitor_deck_follows_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "fit_vc_mon_outer.spice"))
    runner = DryRunner(tmp_path)
    with pytest.raises(Composed):
        fit.monitor_trips(runner, 1.8)
    assert "Xmon vc vc_low vc_high imon vdd 0 vc_mon\n" in runner.text
    assert "wrdata monitor.txt v(vc) v(vc_low) v(vc_high)\n" in runner.text
    assert "wrdata monitor_fast.txt v(vc) v(vc_low) v(vc_high)\n" in runner.text
    assert "set search_slew = 0\n" in runner.text
    assert "vc_in_low" not in runner.text.split(".control")[1]
    with pytest.raises(Composed):
        fit.monitor_trips(runner, 1.8, search_slew=True)
    assert "set search_slew = 1\n" in runner.text


def test_charge_deck_takes_the_errors_and_its_own_file(tmp_path):
    runner = DryRunner(tmp_path)
    with pytest.raises(Composed):
        fit.charge_run(runner, 1.8, 0.9912, [2 * PS, -2 * PS], fit.CURVE_TMAX, "charge_coarse", 1 / 300e6, 2e-9,
                       (300e-12, 180e-12))
    assert ".param vlock=0.991\n" in runner.text
    assert f".param tmax={fit.CURVE_TMAX}\n" in runner.text
    assert ".param tper=3.333333e-09\n" in runner.text
    assert ".param rise=3.000000e-10\n" in runner.text and ".param fall=1.800000e-10\n" in runner.text
    assert "pwl(" + fit.feedback_edges(1.8, [2 * PS, -2 * PS], 1 / 300e6, 2e-9, 300e-12, 180e-12) + ")" in runner.text
    assert "wrdata charge_coarse.txt v(n0) v(n8) i(vhold)\n" in runner.text


def test_monitor_deck_without_the_block_in_the_netlist_takes_its_schematic(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt vcdl in out vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    runner = DryRunner(tmp_path)
    with pytest.raises(Composed):
        fit.monitor_trips(runner, 1.8)
    assert "Xmon vc vc_low vc_high vc_in_low vc_in_high imon vdd 0 vc_mon\n" in runner.text


# PLACEHOLDERS AND EXIT

def test_missing_inner_pair_makes_the_cli_fail(tmp_path, monkeypatch, capsys):
    params = json.loads((CASES / "model_params_tt.json").read_text())
    assert fit.placeholders(params) == []
    params["trips_v"]["in_low"] = fit.INNER_PAIR_MISSING
    params["trips_v"]["in_low_release"] = fit.INNER_PAIR_MISSING
    assert fit.placeholders(params) == ["fit_trip_in_low_v", "fit_trip_in_low_release_v"]

    def fake_measure(run_dir, corner):
        (run_dir / "fit_details.json").write_text(json.dumps({"details": {}, "cpu_s": {"line": 1.0}}))
        return params

    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(fit, "measure", fake_measure)
    assert fit.main() == 1
    out = capsys.readouterr()
    assert "fit_pulse_ps = 178.3" in out.out
    assert "fit_trip_in_low_v" not in out.out
    assert "not measured: fit_trip_in_low_v" in out.err


def test_relative_gain_of_an_exponential_band():
    vc = [0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.45]
    band = {"vc": vc, "cell_ps": [200 * math.exp(-0.6 * (x - 0.6)) for x in vc]}
    assert fit.relative_gain(band, 0.9) == pytest.approx(0.6, abs=1e-3)
    assert fit.relative_gain(band, 1.44) == pytest.approx(0.6, abs=1e-3)


def test_relative_gain_with_no_span_fails():
    band = {"vc": [0.9, 0.9], "cell_ps": [200.0, 200.0]}
    with pytest.raises(MeasureError):
        fit.relative_gain(band, 0.9)


# SUPPLY STEP

T600 = 1 / 600e6
TERMS = (-0.6, 2.0, 0.5, 1.5 * NS)    # static, curve, fast weight, fast time constant


def stepped(t, vdd=1.8):
    return np.interp(t, [0, fit.STEP_AT, fit.STEP_AT + fit.STEP_RAMP], [vdd, vdd, vdd * (1 - fit.STEP_DROP)])


def through_line(t, supply, level, terms, vdd=1.8, count=31):
    """Edges into the line at the reference, and out of it after level times the model's supply terms."""
    relative = fit.supply_response(t, supply / vdd - 1, *terms)
    launches = 0.9 * NS + T600 * np.arange(count)
    arrivals = launches + level
    for _ in range(8):
        arrivals = launches + level * (1 + np.interp(arrivals, t, relative))
    return launches, arrivals


def clock(t, rises, supply, edge=20 * PS):
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - edge / 2, rise + edge / 2, rise + T600 / 2 - edge / 2, rise + T600 / 2 + edge / 2]
        values += [0.0, 1.0, 1.0, 0.0]
    return supply * np.interp(t, times, values)


def step_fit(terms, level=1.7 * NS, extra=None):
    t = np.linspace(0, fit.STEP_STOP, 2751)
    supply = stepped(t)
    _, arrivals = through_line(t, supply, level, terms)
    delays = arrivals - (0.9 * NS + T600 * np.arange(arrivals.size))
    if extra is not None:
        delays = delays + extra(arrivals)
    return fit.fit_supply_step(arrivals, delays, t, supply, 1.8, terms[0], fit.STEP_AT)


@pytest.mark.parametrize("fast, tau", [(0.5, 1.5 * NS), (-0.5, 1.5 * NS), (0.25, 0.6 * NS), (0.5, 4 * NS)])
def test_supply_step_fit_recovers_known_terms(fast, tau):
    found = step_fit((-0.6, 2.0, fast, tau))
    assert found["supply_curve"] == pytest.approx(2.0, rel=0.01)
    assert found["supply_fast_pct_per_pct"] == pytest.approx(fast, rel=0.03)
    assert found["supply_fast_tau_ns"] == pytest.approx(tau / NS, rel=0.03)
    assert found["settled_pct_per_pct"] == pytest.approx(-0.6 - 2.0 * 0.05, rel=0.01)
    assert found["level_ps"] == pytest.approx(1700, abs=1e-6)
    assert found["error_pct"] < 0.5


def test_supply_step_fit_without_a_fast_term():
    found = step_fit((-0.6, -1.0, 0.0, NS))
    assert found["supply_curve"] == pytest.approx(-1.0, rel=0.01)
    assert abs(found["supply_fast_pct_per_pct"]) < 0.01
    # A falling supply with a negative static term and a negative curvature: the delay
    # rises by 0.6 * 5 % less 1.0 * 0.25 %, 2.75 % of 1.7 ns.
    assert found["peak_change_ps"] == pytest.approx(1700 * 0.0275, rel=0.01)


def test_supply_step_fit_reports_a_cycle_it_cannot_follow():
    glitch = 2.0 * PS
    late = fit.STEP_AT + fit.STEP_RAMP + 5 * T600
    found = step_fit(TERMS, extra=lambda arrivals: np.where(np.abs(arrivals - late) < T600 / 2, glitch, 0.0))
    assert found["error_pct"] == pytest.approx(glitch / PS / found["peak_change_ps"] * 100, rel=0.15)


@pytest.mark.parametrize("extra, message", [
    (lambda arrivals: np.where(arrivals < fit.STEP_AT, 2 * PS * np.sin(arrivals / T600 * 2.1), 0.0),
     "not settled before the step"),
    (lambda arrivals: np.where(arrivals > fit.STEP_STOP - 4 * T600, 1.5 * PS * np.cos(arrivals / T600 * 3), 0.0),
     "not settled at the end"),
])
def test_supply_step_fit_unsettled_fails(extra, message):
    with pytest.raises(MeasureError, match=message):
        step_fit(TERMS, extra=extra)


def test_supply_step_fit_without_a_step_or_cycles_fails():
    t = np.linspace(0, fit.STEP_STOP, 2751)
    flat = np.full_like(t, 1.8)
    launches, arrivals = through_line(t, flat, 1.7 * NS, TERMS)
    with pytest.raises(MeasureError, match="did not step"):
        fit.fit_supply_step(arrivals, arrivals - launches, t, flat, 1.8, -0.6, fit.STEP_AT)
    launches, arrivals = through_line(t, stepped(t), 1.7 * NS, TERMS)
    with pytest.raises(MeasureError, match="too few"):
        fit.fit_supply_step(arrivals[:20], (arrivals - launches)[:20], t, stepped(t), 1.8, -0.6, fit.STEP_AT)


def test_lowpass_of_a_ramp_lags_by_its_time_constant():
    t = np.linspace(0, 40 * NS, 4001)
    x = np.interp(t, [0, 10 * NS, 40 * NS], [0, 0, -0.3])
    low = fit.supply_lowpass(t, x, 2 * NS)
    assert low[-1] - x[-1] == pytest.approx(0.01 * 2, rel=1e-6)
    assert np.all(low[t <= 10 * NS] == 0)


@pytest.mark.parametrize("level", [1.6 * NS, 1.75 * NS])
def test_cycle_delays_pair_edges_by_count(level):
    # At 1.75 ns every edge leaves the line after the next one has entered it.
    t = np.linspace(0, fit.STEP_STOP, 22001)
    supply = stepped(t)
    launches, arrivals = through_line(t, supply, level, TERMS, count=30)
    found, delays = fit.cycle_delays(t, clock(t, launches, supply), clock(t, arrivals, supply), supply)
    assert found == pytest.approx(arrivals, abs=0.05 * PS)
    assert delays == pytest.approx(arrivals - launches, abs=0.05 * PS)
    assert delays[-1] - delays[0] > 40 * PS


def test_cycle_delays_with_a_lost_or_extra_edge_fail():
    t = np.linspace(0, fit.STEP_STOP, 22001)
    supply = stepped(t)
    launches, arrivals = through_line(t, supply, 1.6 * NS, TERMS, count=30)
    with pytest.raises(MeasureError, match="edge was lost"):
        fit.cycle_delays(t, clock(t, launches, supply), clock(t, np.delete(arrivals, 12), supply), supply)
    with pytest.raises(MeasureError, match="enter the line"):
        fit.cycle_delays(t, clock(t, launches[:-3], supply), clock(t, arrivals, supply), supply)
    with pytest.raises(MeasureError, match="does not start low"):
        fit.cycle_delays(t, supply - clock(t, launches, supply), clock(t, arrivals, supply), supply)


def test_vc_charge_beyond_the_current_before():
    t = np.linspace(0, 50 * NS, 5001)
    current = 20e-9 + np.where((t > fit.STEP_AT) & (t < fit.STEP_AT + 4 * NS), -100e-9, 0.0)
    assert fit.vc_charge(t, current, fit.STEP_AT, fit.STEP_AT + fit.STEP_RAMP) == pytest.approx(-0.4e-15, rel=0.01)


class StepRunner(fit.Runner):
    """Writes a supply step run with known terms in place of the simulation."""

    columns = ("v(n0)", "v(n8)", "v(vdd)", "i(vvc)")

    def __init__(self, run_dir, stop=fit.STEP_STOP):
        super().__init__(run_dir)
        self.stop = stop
        self.text = None

    def run(self, part, template, values=None, replace=None, includes=0):
        self.text = self.compose(template, values, replace)
        t = np.linspace(0, self.stop, 11001)
        supply = stepped(t)
        launches, arrivals = through_line(t, supply, 1.7 * NS, TERMS, count=int((self.stop - 3 * NS) / T600))
        wave = {"v(n0)": clock(t, launches, supply), "v(n8)": clock(t, arrivals, supply), "v(vdd)": supply,
                "i(vvc)": np.full_like(t, 1e-8)}
        columns = [t] + [wave[name] for name in self.columns]
        np.savetxt(self.run_dir / "supply_step.txt", np.column_stack(columns),
                   header=" ".join(("time",) + self.columns), comments="")


def test_supply_step_reads_its_run(tmp_path):
    runner = StepRunner(tmp_path)
    terms, details = fit.supply_step(runner, 1.8, 1, 1.0148, -0.6)
    assert ".param control=1.015\n" in runner.text and ".param code=1\n" in runner.text
    assert f".param drop={fit.STEP_DROP}\n" in runner.text
    assert set(terms) == set(fit.NO_SUPPLY_STEP)
    assert terms["supply_curve"] == pytest.approx(2.0, rel=0.02)
    assert terms["supply_fast_pct_per_pct"] == pytest.approx(0.5, rel=0.05)
    assert terms["supply_fast_tau_ns"] == pytest.approx(1.5, rel=0.05)
    assert details["step_band"] == 1 and details["step_cell_ps"] == pytest.approx(212.5)
    assert details["step_vc_charge_fc"] == pytest.approx(0.0, abs=1e-6)
    assert (tmp_path / "supply_step_cycles.csv").is_file()


def test_supply_step_run_short_or_without_a_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="before"):
        fit.supply_step(StepRunner(tmp_path, stop=fit.STEP_STOP - 2 * NS), 1.8, 1, 1.0, -0.6)
    runner = StepRunner(tmp_path)
    runner.columns = ("v(n0)", "v(n8)", "v(vdd)")
    with pytest.raises(MeasureError, match=r"no column i\(vvc\)"):
        fit.supply_step(runner, 1.8, 1, 1.0, -0.6)


def test_supply_step_deck_sets_every_parameter(tmp_path):
    runner = DryRunner(tmp_path)
    with pytest.raises(Composed):
        fit.supply_step(runner, 1.8, 0, 0.697, -0.63)
    assert ".param tmax=0\n" not in runner.text and ".param step_at=2.5e-08\n" in runner.text
    assert "Xdrv ref_r 0 0 vbench vbench ref_in" in runner.text


# VC NODE CAPACITANCE

class CapRunner:
    def __init__(self, printed):
        self.printed = printed
        self.values = None

    def run(self, part, template, values=None, replace=None, includes=0):
        self.values = values
        return self.printed


def test_vc_node_capacitance_is_read_at_the_lock_vc():
    runner = CapRunner("cap_f = 1.1265e-12\n")
    assert fit.loop_cap(runner, 0.991) == pytest.approx(1.1265e-12)
    assert runner.values == {"vhold": "0.991"}


@pytest.mark.parametrize("printed", ["cap_f = 1.1265e-6\n", "cap_f = 0\n", "cap_f = nan\n", "no figure\n"])
def test_vc_node_capacitance_out_of_range_or_missing_fails(printed):
    with pytest.raises(MeasureError):
        fit.loop_cap(CapRunner(printed), 0.991)


def test_vc_node_deck_carries_every_block_on_vc():
    text = (fit.DECKS / "cap.sp").read_text()
    for block in (" lf\n", " cp\n", " ugb\n", " vc_mon\n", " vcdl_bias\n", " cgm_bias\n"):
        assert block in text


# MEASUREMENT IN EACH BENCH

def test_each_bench_measures_its_own_blocks(tmp_path, monkeypatch):
    calls = []

    def blocks(run_dir, corner):
        calls.append(Path(run_dir).name)
        return {"params": {"corner": corner["name"], "delay_ps": 208.0}, "details": {"drift_band": 0},
                "cpu_s": {"line": 140.0}}

    monkeypatch.setattr(fit, "blocks", blocks)
    for name in ("loop", "bandwidth"):
        (tmp_path / name).mkdir()
        fit.measure(tmp_path / name, {"name": "tt", "vdd": 1.8, "temp": 27.0}, drift_runs=False)
    assert calls == ["loop", "bandwidth"]
    for name in ("loop", "bandwidth"):
        record = json.loads((tmp_path / name / "fit_details.json").read_text())
        assert record["cpu_s"] == {"line": 140.0}
        assert json.loads((tmp_path / name / "params.json").read_text())["delay_ps"] == 208.0
