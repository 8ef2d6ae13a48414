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
    assert "vc_in_low" not in runner.text.split(".control")[1]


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
