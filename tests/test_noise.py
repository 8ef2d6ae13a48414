import math
from pathlib import Path

import numpy as np
import pytest

from kotlane import fit, noise, plot_noise
from kotlane.measure import MeasureError, crossings

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FC = 1e-15
PERIOD = 1 / 600e6


def clock(rises, falls, stop, slew=40 * PS, points=20000):
    """A 0 to 1.8 V clock with its rising and falling edges through 0.9 V at the given times."""
    t = np.linspace(0.0, stop, points)
    corners = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - slew / 2, 0.0), (rise + slew / 2, 1.8), (fall - slew / 2, 1.8), (fall + slew / 2, 0.0)]
    x, y = zip(*corners)
    return t, np.interp(t, x, y)


def tap8_runs(shifts, fall_shifts):
    """Reference and kicked tap8 edges: rising edge k moves by shifts[k], falling edge k by fall_shifts[k]."""
    count = len(shifts)
    rises = 1e-9 + np.arange(count) * PERIOD
    falls = rises + PERIOD / 2
    stop = rises[-1] + PERIOD
    t, reference = clock(rises, falls, stop)
    _, kicked = clock(rises + np.asarray(shifts), falls + np.asarray(fall_shifts), stop)
    return t, reference, kicked


# EDGE SHIFTS

def test_edge_shift_is_the_rising_edge_moved_by_the_kick():
    shifts = [0, 0, 3 * PS, 0, -2 * PS, 0, 0]
    falls = [0, 5 * PS, -7 * PS, 0, 4 * PS, 0, 0]
    t, reference, kicked = tap8_runs(shifts, falls)
    found = noise.edge_shifts((t, reference), (t, kicked), [2, 4], 0.9, PERIOD)
    assert found == pytest.approx([3 * PS, -2 * PS], abs=0.01 * PS)
    # Kicked less reference: the runs in the other order give the other sign.
    assert noise.edge_shifts((t, kicked), (t, reference), [2], 0.9, PERIOD) == pytest.approx([-3 * PS], abs=0.01 * PS)

    # An inverted tap8 puts the falling edges, with their own shifts, where the rising ones were.
    inverted = noise.edge_shifts((t, 1.8 - reference), (t, 1.8 - kicked), [2, 4], 0.9, PERIOD)
    assert inverted == pytest.approx([-7 * PS, 4 * PS], abs=0.01 * PS)


def test_edge_shift_fails_on_a_lost_edge_or_a_kick_that_moves_a_whole_edge():
    t, reference, _ = tap8_runs([0, 0, 0, 0], [0, 0, 0, 0])
    _, lost = clock(1e-9 + np.arange(3) * PERIOD, 1e-9 + np.arange(3) * PERIOD + PERIOD / 2, t[-1])
    with pytest.raises(MeasureError, match="rises 3 times with the kicks and 4 times without"):
        noise.edge_shifts((t, reference), (t, lost), [1], 0.9, PERIOD)
    _, _, moved = tap8_runs([0, 0.3 * PERIOD, 0, 0], [0, 0.3 * PERIOD, 0, 0])
    with pytest.raises(MeasureError, match="edge was lost or gained"):
        noise.edge_shifts((t, reference), (t, moved), [1], 0.9, PERIOD)
    with pytest.raises(MeasureError, match="outside"):
        noise.edge_shifts((t, reference), (t, reference), [4], 0.9, PERIOD)
    with pytest.raises(MeasureError, match="no rise crossing"):
        noise.edge_shifts((t, reference), (t, np.zeros_like(t)), [1], 0.9, PERIOD)


def test_gamma_is_shift_per_charge_with_its_sign_and_the_check_against_the_full_kick():
    kicks = [noise.Kick("cell_mid", "n", offset * PS, noise.KICK_CHARGE) for offset in (-20, 0, 20)]
    kicks.append(noise.Kick("cell_mid", "n", 0.0, noise.KICK_CHARGE * noise.CHECK_SHARE))
    shifts = [1 * PS, -4 * PS, 2 * PS, -2.2 * PS]
    gamma, checks = noise.impulse_sensitivity(kicks, shifts)
    offsets, values = gamma["cell_mid"]
    assert offsets == pytest.approx([-20 * PS, 0, 20 * PS])
    # 1 ps per 2 fC is 500 s/C; a falling node that a positive kick speeds up has negative Gamma.
    assert values == pytest.approx([500.0, -2000.0, 1000.0])
    assert checks["cell_mid"] == pytest.approx(0.1)


def test_gamma_check_needs_a_full_kick_at_the_same_offset():
    kicks = [noise.Kick("cell_mid", "n", 0.0, noise.KICK_CHARGE),
             noise.Kick("cell_mid", "n", 5 * PS, noise.KICK_CHARGE * noise.CHECK_SHARE)]
    with pytest.raises(MeasureError, match="no full kick"):
        noise.impulse_sensitivity(kicks, [1 * PS, 1 * PS])


def test_kick_source_carries_the_charge_into_the_node():
    kick = noise.Kick("cell_mid", "xline.xc4_mid", 0.0, 2 * FC, edge=3, time=5e-9)
    fields = noise.kick_sources([kick]).split()
    assert fields[:3] == ["Ikick0", "0", "xline.xc4_mid"]
    values = [float(field.strip("pwl()")) for field in fields[3:] if field.strip("pwl()")]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(2 * FC, rel=1e-6)
    assert times[1] == pytest.approx(5e-9) and times[-1] == pytest.approx(5e-9 + noise.KICK_WIDTH)


# PATH AND KICK PLAN

def path_waves():
    """Three nodes of a path, each crossing 50 ps after the one before, and the tap at the end."""
    nodes = [noise.Node("a", "a", "rise"), noise.Node("b", "b", "fall", True, "a"),
             noise.Node("c", "c", "rise", True, "a")]
    rises = 1e-9 + np.arange(6) * PERIOD
    stop = rises[-1] + PERIOD
    t, a = clock(rises, rises + PERIOD / 2, stop)
    _, b_high = clock(rises + 50 * PS, rises + 50 * PS + PERIOD / 2, stop)
    _, c = clock(rises + 120 * PS, rises + 120 * PS + PERIOD / 2, stop)
    return nodes, t, {"a": a, "b": 1.8 - b_high, "c": c}


def test_path_crossings_follow_the_edge_back_along_the_path():
    nodes, t, waves = path_waves()
    table = noise.path_crossings(t, waves, nodes, 0.9)
    rows = noise.whole_edges(table, PERIOD)
    assert rows == list(range(6))
    assert np.diff(table, axis=1)[rows] == pytest.approx(np.tile([50 * PS, 70 * PS], (6, 1)), abs=0.1 * PS)
    delays = noise.stage_delays(table, rows, nodes)
    assert delays["b"] == pytest.approx((50 * PS, 70 * PS), abs=0.1 * PS)
    assert delays["c"] == pytest.approx((70 * PS, 70 * PS), abs=0.1 * PS)


def test_kick_plan_spans_each_node_and_places_one_kick_an_edge(monkeypatch):
    monkeypatch.setattr(noise, "CHECK_NODES", ("b",))
    nodes, t, waves = path_waves()
    table = noise.path_crossings(t, waves, nodes, 0.9)
    rows = noise.whole_edges(table, PERIOD)
    kicks = noise.kick_plan(nodes, {"a": (0, 0), "b": (50 * PS, 70 * PS), "c": (70 * PS, 70 * PS)}, PERIOD)
    offsets_b = [kick.offset for kick in kicks if kick.node == "b" and kick.charge == noise.KICK_CHARGE]
    assert offsets_b == pytest.approx([-100 * PS, -50 * PS, 0, 52.5 * PS, 105 * PS])
    # The last node of the path is the timed one, so its offsets move one step earlier.
    offsets_c = [kick.offset for kick in kicks if kick.node == "c"]
    assert offsets_c == pytest.approx([-192.5 * PS, -122.5 * PS, -52.5 * PS, 0, 52.5 * PS])
    assert [kick.charge for kick in kicks][-1] == pytest.approx(noise.KICK_CHARGE * noise.CHECK_SHARE)
    with pytest.raises(MeasureError, match="need as many traced edges"):
        noise.place_kicks(kicks, table, nodes, rows, 0)
    placed = noise.place_kicks(kicks[:5], table, nodes, rows, 1)
    assert [kick.edge for kick in placed] == [1, 2, 3, 4, 5]
    assert placed[2].time == pytest.approx(table[3, 1] - noise.KICK_WIDTH / 2)
    monkeypatch.setattr(noise, "CHECK_NODES", ("a",))
    with pytest.raises(MeasureError, match="not a kicked node"):
        noise.kick_plan(nodes, {"a": (0, 0), "b": (50 * PS, 70 * PS), "c": (70 * PS, 70 * PS)}, PERIOD)


def test_line_net_follows_the_netlist():
    flat = (CASES / "noise_vcdl_flat.spice").read_text()
    hierarchy = (CASES / "noise_vcdl_hierarchy.spice").read_text()
    assert noise.line_net(flat, "xc4", "mid") == "xline.xc4_mid"
    assert noise.line_net(hierarchy, "xc4", "mid") == "xline.xc4.mid"
    with pytest.raises(MeasureError, match="neither a net xc4_mid"):
        noise.line_net((CASES / "noise_vcdl_renamed.spice").read_text(), "xc4", "mid")
    with pytest.raises(MeasureError, match="no vcdl subcircuit"):
        noise.line_net("* empty\n", "xc4", "mid")


# GAMMA INTEGRALS

def test_gamma_integrals_of_a_triangle():
    # Gamma rises from zero at -80 ps to 4000 s/C at 0 and falls to zero at +80 ps; the
    # padding one spacing beyond the end samples closes the triangle.
    offsets = np.arange(-60, 61, 20) * PS
    gamma = 4000.0 * (1 - np.abs(offsets) / (80 * PS))
    squared, linear = noise.gamma_integrals(offsets, gamma)
    assert linear == pytest.approx(4000.0 * 80 * PS)
    assert squared == pytest.approx(20 * PS * np.sum(gamma ** 2), rel=1e-9)
    assert squared == pytest.approx(2 / 3 * 4000.0 ** 2 * 80 * PS, rel=0.04)


def test_gamma_integrals_refuse_offsets_that_miss_the_transition():
    with pytest.raises(MeasureError, match="do not span the transition"):
        noise.gamma_integrals(np.array([-20, 0, 20]) * PS, np.array([3000.0, 4000.0, 0.0]))
    with pytest.raises(MeasureError, match="zero at every offset"):
        noise.gamma_integrals(np.array([-20, 0, 20]) * PS, np.zeros(3))
    with pytest.raises(MeasureError, match="not increasing"):
        noise.gamma_integrals(np.array([0, -20, 20]) * PS, np.array([0.0, 1.0, 0.0]))


# JITTER ARITHMETIC

def test_edge_variance_of_a_current_ramp():
    # A node charged by I over t_r reaches its threshold late by the noise charge over I,
    # and white noise of one-sided PSD S gives a charge of variance S / 2 * t_r.
    current, ramp, white = 100e-6, 100 * PS, 4e-23
    squared, _ = (ramp / current ** 2, ramp / current)
    assert noise.edge_variance(white, squared) == pytest.approx(white * ramp / (2 * current ** 2))


def test_white_error_a_cycle_integrates_back_to_its_variance():
    variance = (0.7 * PS) ** 2
    f = np.linspace(1.0, 300e6, 1001)
    psd = np.full_like(f, noise.sampled_white(variance, 600e6))
    assert noise.integrate_psd(f, psd, 1.0, 300e6) == pytest.approx(variance, rel=1e-6)


def test_psd_integral_of_white_and_one_over_f():
    f = np.logspace(3, 9, 25)
    assert noise.integrate_psd(f, np.full_like(f, 2e-30), 1e4, 3e8) == pytest.approx(2e-30 * (3e8 - 1e4), rel=1e-9)
    assert noise.integrate_psd(f, 5e-24 / f, 1e4, 3e8) == pytest.approx(5e-24 * math.log(3e4), rel=1e-9)
    # f^-2 between points, as a power law, is exact too.
    assert noise.integrate_psd(f, 1e-18 / f ** 2, 1e4, 1e6) == pytest.approx(1e-18 * (1e-4 - 1e-6), rel=1e-9)


def test_psd_integral_refuses_a_band_outside_the_sweep_or_a_bad_psd():
    f = np.logspace(3, 9, 7)
    with pytest.raises(MeasureError, match="not inside"):
        noise.integrate_psd(f, np.ones_like(f), 1e2, 1e6)
    with pytest.raises(MeasureError, match="negative"):
        noise.integrate_psd(f, -np.ones_like(f), 1e4, 1e6)


def test_folding_adds_every_band_of_the_reference():
    f = np.logspace(3, 10, 50)
    white = np.full_like(f, 1e-30)
    grid = np.array([1e6, 1e8])
    # Bands centred on 1 to 16 times 600 MHz each add twice, up to the sweep's 10 GHz.
    assert noise.fold(f, white, grid, 600e6) == pytest.approx(1e-30 * (1 + 2 * 16))


def test_phase_noise_of_a_known_time_error():
    # 1e-30 s^2/Hz on 600 MHz is a phase PSD of 1.42e-11 rad^2/Hz, L = -111.5 dBc/Hz.
    value = noise.phase_noise_dbc(np.array([1e-30]), 600e6)[0]
    assert value == pytest.approx(10 * math.log10((2 * math.pi * 600e6) ** 2 * 1e-30 / 2), abs=1e-9)
    assert value == pytest.approx(-111.48, abs=0.01)


# LOOP SHAPING

def test_first_order_loop_has_its_minus_3db_point_where_expected():
    beta, fref = 0.05, 600e6
    f = np.logspace(5, 8.4, 4000)
    gain = np.abs(noise.loop_transfer(f, beta, fref)) ** 2
    corner = float(np.exp(np.interp(0.5, gain[::-1], np.log(f[::-1]))))
    # |H|^2 = beta^2 / (1 - 2 (1 - beta) cos w + (1 - beta)^2) is 1/2 at this w.
    omega = math.acos((1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta)))
    assert corner == pytest.approx(omega * fref / (2 * math.pi), rel=1e-3)
    assert corner == pytest.approx(beta * fref / (2 * math.pi), rel=0.03)
    assert abs(noise.loop_transfer([1e3], beta, fref)[0]) == pytest.approx(1.0, abs=1e-4)
    assert abs(1 - noise.loop_transfer([1e3], beta, fref)[0]) < 1e-3


def test_bias_pole_steepens_the_loop_and_vanishes_when_fast():
    f = np.array([1e5, 10e6, 50e6, 200e6])
    plain = noise.loop_transfer(f, 0.1, 600e6)
    slowed = noise.loop_transfer(f, 0.1, 600e6, 3e-9)
    assert abs(slowed[0]) == pytest.approx(1.0, abs=1e-3)
    assert np.all(np.abs(slowed[2:]) < np.abs(plain[2:]))
    assert noise.loop_transfer(f, 0.1, 600e6, 1e-15) == pytest.approx(plain, abs=1e-9)
    # The pole, once a cycle: a = exp(-T / tau), so H at z is beta (1 - a) / ((z - 1)(1 - a / z) + beta (1 - a)).
    a = math.exp(-1 / (600e6 * 3e-9))
    z = np.exp(2j * np.pi * f / 600e6)
    assert slowed == pytest.approx(0.1 * (1 - a) / ((z - 1) * (1 - a / z) + 0.1 * (1 - a)), rel=1e-9)
    with pytest.raises(MeasureError, match="no stable sampled loop"):
        noise.loop_transfer(f, 2.5, 600e6)


# WORST SOURCE

@pytest.mark.parametrize("jitters, expected", [
    ({"cells": 1.2e-12, "pump": 0.7e-12, "tap_buf": 0.1e-12}, "cells"),
    ({"tap_buf": 0.1e-12, "pump": 0.7e-12, "cells": 1.2e-12}, "cells"),
    ({"cells": 0.7e-12, "pump": 1.2e-12}, "pump"),
    ({"pump": 1.2e-12, "cells": 0.7e-12}, "pump"),
])
def test_dominant_source_in_either_order(jitters, expected):
    assert noise.dominant(jitters) == (expected, jitters[expected])


def test_dominant_source_refuses_a_missing_value():
    with pytest.raises(MeasureError, match="no source"):
        noise.dominant({})
    with pytest.raises(MeasureError, match="is not a number"):
        noise.dominant({"cells": float("nan"), "pump": 1e-12})


# LINE SENSITIVITY

def test_line_sensitivity_from_offsets_of_both_signs():
    schedule = noise.offset_schedule(0.9e-9, PERIOD)
    base = 1.67e-9
    per_volt = {"vcn": -1.1e-9, "vcp": 0.8e-9, "vbn": -0.6e-9, "vbp": 0.3e-9}
    launches = 0.9e-9 + np.arange(noise.OFFSET_SETTLE + len(schedule) * noise.OFFSET_CYCLES + 1) * PERIOD
    delays = np.full(launches.size, base)
    for line, sign, _, launch in schedule:
        k = int(np.argmin(np.abs(launches - launch)))
        delays[k] = base + sign * noise.OFFSET_STEP * per_volt[line]
    stop = launches[-1] + 2 * PERIOD + base
    t, n0 = clock(launches, launches + PERIOD / 2, stop, points=200000)
    _, n8 = clock(launches + delays, launches + delays + PERIOD / 2, stop, points=200000)
    found = noise.line_sensitivity(t, n0, n8, 0.9, schedule, PERIOD)
    assert found == pytest.approx(per_volt, rel=2e-3)


def test_offset_sources_hold_each_line_for_its_segments():
    schedule = noise.offset_schedule(0.9e-9, PERIOD)
    texts = noise.offset_sources(schedule, period=PERIOD)
    assert set(texts) == set(noise.BIAS_LINES)
    values = [float(value) for value in texts["vcp"].split()[1::2]]
    assert max(values) == pytest.approx(noise.OFFSET_STEP) and min(values) == pytest.approx(-noise.OFFSET_STEP)


# NOISE TABLES

def test_known_noise_table_splits_by_device_and_generator():
    table = noise.read_noise_table(CASES / "noise_table_known.txt")
    devices = noise.device_spectra(table)
    assert set(devices) == {("xcell_mid", "xmnc1"), ("xbias", "xrc", "rbody"), ("xbias", "xrc", "rhead"),
                            ("rinput",)}
    f = table["frequency"]
    total, flicker = devices[("xcell_mid", "xmnc1")]
    assert flicker == pytest.approx(1e-16 / f)
    assert total - flicker == pytest.approx(np.full_like(f, 2e-23))
    groups = noise.grouped(devices, lambda key: key[0] if key[0].startswith("x") else None)
    assert set(groups) == {"xcell_mid", "xbias"}
    white, slow = groups["xbias"]
    assert white == pytest.approx(np.full_like(f, 2e-24)) and slow == pytest.approx(np.zeros_like(f))
    assert noise.spot(f, flicker) == pytest.approx(1e-22)


def test_bias_devices_split_into_line_bias_and_fixed_replica():
    assert noise.bias_group(("xbias", "xmfo")) == "fixed_replica"
    assert noise.bias_group(("xbias", "xrd1", "rend1")) == "fixed_replica"
    assert noise.bias_group(("xbias", "xmrn")) == "line_bias"
    assert noise.bias_group(("xline", "x12")) is None


@pytest.mark.parametrize("case, message", [
    ("noise_table_garbled.txt", "not a number"),
    ("noise_table_header_only.txt", "fewer than two frequencies"),
    ("noise_table_ragged.txt", "a field is not a number|differ in length"),
    ("noise_table_missing.txt", "no such file"),
])
def test_garbled_or_missing_noise_table_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        noise.read_noise_table(CASES / case)


def test_noise_table_without_device_columns_fails():
    table = noise.read_noise_table(CASES / "noise_table_no_devices.txt")
    with pytest.raises(MeasureError, match="no device spectra"):
        noise.device_spectra(table)


def test_pump_log_needs_both_capacitances():
    found = fit.read_figures((CASES / "noise_pump_known.log").read_text(), ["cap_xp_f", "cap_xn_f"], "pump.log")
    assert found["cap_xp_f"] + found["cap_xn_f"] == pytest.approx(127.5878e-15)
    with pytest.raises(MeasureError, match="no value for cap_xn_f"):
        fit.read_figures((CASES / "noise_pump_no_cap.log").read_text(), ["cap_xp_f", "cap_xn_f"], "pump.log")


# PHASE NOISE FILE AND PLOT

def test_phase_noise_file_round_trip(tmp_path):
    grid = np.array([1e4, 1e5, 1e6])
    psds = {name: np.full(3, 1e-32) for name in noise.SOURCES}
    noise.write_phase_noise(tmp_path / "phase_noise.csv", grid, psds)
    frequency, columns = plot_noise.read_phase_noise(tmp_path / "phase_noise.csv")
    assert frequency == pytest.approx(grid)
    assert set(columns) == {"total", *noise.SOURCES}
    assert columns["total"] - columns["cells"] == pytest.approx(np.full(3, 10 * math.log10(len(noise.SOURCES))),
                                                                abs=2e-3)
    assert "estimate" in (tmp_path / "phase_noise.csv").read_text().splitlines()[0]


def test_plot_reads_the_known_file_and_refuses_a_garbled_one(tmp_path):
    assert plot_noise.main([str(CASES / "noise_phase_known.csv"), str(tmp_path / "plot.png")]) == 0
    assert (tmp_path / "plot.png").stat().st_size > 0
    assert plot_noise.main([str(CASES / "noise_phase_garbled.csv"), str(tmp_path / "bad.png")]) == 1
    assert plot_noise.main([str(CASES / "noise_phase_missing.csv"), str(tmp_path / "none.png")]) == 1
    assert not (tmp_path / "bad.png").exists()
