import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from kotlane import bench, model
from kotlane import charge as charge_figures
from kotlane.measure import MeasureError, crossings, read_wrdata, transition_time

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "fit"

BANDS = 4
LINE_VC = (0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.45)
PUMP_VC = tuple(round(0.4 + 0.1 * k, 1) for k in range(12))   # must match the pump deck's dc sweep
TARGET_PS = 208.0         # cell delay at the 600 MHz lock point
SLOW_TARGET_PS = 417.0    # and at the 300 MHz one
TMAX_TABLE = 10e-12       # band 0 time step limit of the band tables, within 0.2 % of a 5 ps step
# The drift runs compare edges a few tenths of a percent apart. Against 2 ps, a 4 ps limit
# moved the supply term by 1e-4 %/% and the temperature term by 3 % at tt.
TMAX_DRIFT = 4e-12
SUPPLY_STEP = 0.01        # must match the line deck
COOLER_K = 10.0           # must match the line deck
# The DC table is scaled by the running line's delay at these points (band, vc), each run with the
# reference at its own DC delay but never faster than 600 MHz. Bands 1 and 2 take the ratio of
# running to DC delay interpolated by band index. Band 3 is taken near its 300 MHz lock points,
# because lower down its own period grows to 7 ns and each point costs twice as much.
RUNNING_POINTS = ((0, 0.7), (0, 1.15), (3, 0.85), (3, 1.3))
FASTEST_REFERENCE = 600e6
SETTLE_TOLERANCE = 1e-3   # must match the running deck
SETTLE_FIRST_EDGE = 2     # must match the running deck
EDGE_MATCH = 0.15         # largest share by which an edge may miss the expected delay
BIAS_STEP_V = 0.1         # vc step across the lock point, about the vc change of a 100 ps phase step
BIAS_T_STEP = 2.01e-9     # middle of the deck's step edge
BIAS_SETTLE = 0.02        # largest share of the step left over the last fifth of the run
INNER_PAIR_MISSING = "missing: vc_mon has no inner pair"
# The full bracket of the window deck, 300 ps halved seven times, ends on a grid of
# 2.34 ps. A bracket of 16 grid steps around a known window halved four times ends on
# the same grid.
WINDOW_FULL_PS = 300.0
WINDOW_GRID_PS = WINDOW_FULL_PS / 2 ** 7
WINDOW_STEPS = 16
STEPPED_SUPPLY = 0.95     # share of vdd of the window at the loop bench's supply step
# The window grew as supply to the power -1.4 to -2.6 for 5 % less supply at tt, ff_hot
# and ss_cold, so a bracket around the window at vdd is centred on the square law.
WINDOW_SUPPLY_POWER = -2

# PUMP CHARGE
# The line's n0 and n8 at the 600 MHz lock point rise in 165 ps and fall in 99 ps (20 to
# 80 %, extracted line at tt). The deck's ramps run from rail to rail, so each is 1/0.6 of that.
# These are the deck's defaults; the pump curve takes the running line's own edges.
CHARGE_PERIOD = 1 / 600e6
LINE_RISE = 275e-12
LINE_FALL = 165e-12
CHARGE_START = 1e-9       # first n0 edge, more than half a period into the run
# The coarse run brackets the zero of charge from the DC state. The curve run is centred on
# it, small errors first. They alternate in sign, so that the pump's dummy node, whose buffer
# settles over some 20 cycles after a change of net charge, stays where the locked loop
# holds it. The wide errors follow, each pair twice.
COARSE_ERRORS = (25e-12, -25e-12) * 3
CHARGE_SKIP = 2           # cycles of the coarse run left out of its line
CHARGE_TMAX_COARSE = 10e-12
NEAR_STEPS = (0.0, 0.0, 1e-12, -1e-12, 2e-12, -2e-12, 3e-12, -3e-12, 4e-12, -4e-12, 5e-12, -5e-12)
WIDE_STEPS = (20e-12, -20e-12, 30e-12, -30e-12, 40e-12, -40e-12) * 2
CURVE_SKIP = 2            # cycles left out at the start of each run
CURVE_TMAX = 2e-12        # a picosecond of error moves the charge by some 0.06 fC
RECENTRE_PS = 2.0         # a zero further than this from the run's centre is run again around it
RECENTRE_RUNS = 2
START_SHARE = 0.6         # first n0 edge, in periods

# MONITOR PORTS
# Bench net of every monitor port, and for each flag the names of its trip and release.
# Low flags assert as vc falls, high flags as vc rises.
MONITOR_NETS = {"vc": "vc", "vc_low": "vc_low", "vc_high": "vc_high", "vc_in_low": "vc_in_low",
                "vc_in_high": "vc_in_high", "ibias": "imon", "vdd": "vdd", "vss": "0"}
MONITOR_TRIPS = ("low", "low_release", "high", "high_release", "in_low", "in_low_release", "in_high",
                 "in_high_release")
FLAGS = {
    "vc_low": ("low", "low_release", "falling"),
    "vc_high": ("high", "high_release", "rising"),
    "vc_in_low": ("in_low", "in_low_release", "falling"),
    "vc_in_high": ("in_high", "in_high_release", "rising"),
}


# NGSPICE OUTPUT

def read_figures(text, names, source):
    """Values of 'name = number' lines, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{source}: {name} is not a number ({value})") from None
        if not math.isfinite(number):
            raise MeasureError(f"{source}: {name} is not finite ({value})")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return found


def subckt_ports(text, name):
    """Port names of a subcircuit definition, continuation lines included."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise MeasureError(f"no .subckt {name} in the netlist")


# LINE

def vc_text(vc):
    return f"{vc:.3f}"


def vc_name(vc):
    """0.55 -> 0v55, 1.0 -> 1v0, for figure names."""
    text = f"{vc:.3f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "v")


def from_dc_state(n0, n8, level):
    """n0 and n8 as arrays, checked to start low from the DC state that the decks set."""
    n0 = np.asarray(n0, dtype=float)
    n8 = np.asarray(n8, dtype=float)
    if n0.size == 0 or n8.size == 0:
        raise MeasureError("no samples")
    if n0[0] >= level or n8[0] >= level:
        raise MeasureError("n0 or n8 does not start low, so the DC state is not the one expected")
    return n0, n8


def edge_delay(t, n0, n8, level):
    """Time from the first rising n0 edge to the n8 edge that it causes."""
    n0, n8 = from_dc_state(n0, n8, level)
    start = crossings(t, n0, level, "rise")[0]
    arrival = crossings(t, n8, level, "rise")[0]
    if arrival <= start:
        raise MeasureError(f"n8 rises at {arrival:g} s, before the n0 edge at {start:g} s")
    return float(arrival - start)


def cell_delay_ps(path, level):
    wave = read_wrdata(path)
    for column in ("v(n0)", "v(n8)"):
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
    try:
        return edge_delay(wave["time"], wave["v(n0)"], wave["v(n8)"], level) / 8 * 1e12
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def settled_delay(t, n0, n8, level, expected):
    """Mean delay of the first three edges in a row that agree within SETTLE_TOLERANCE,
    from edge SETTLE_FIRST_EDGE on, with the delay of every edge.

    n8 edge k is taken as the one that n0 edge k launched, so every edge must lie within
    EDGE_MATCH of the expected delay: a lost pulse moves the pairing by a whole period.
    """
    n0, n8 = from_dc_state(n0, n8, level)
    if not expected > 0:
        raise MeasureError(f"expected delay {expected!r} is not positive")
    starts = crossings(t, n0, level, "rise")
    arrivals = crossings(t, n8, level, "rise")
    if arrivals.size > starts.size:
        raise MeasureError(f"n8 rises {arrivals.size} times after {starts.size} n0 edges")
    delays = arrivals - starts[:arrivals.size]
    for k, delay in enumerate(delays):
        if abs(delay / expected - 1) > EDGE_MATCH:
            raise MeasureError(f"edge {k} takes {delay * 1e12:.1f} ps against {expected * 1e12:.1f} ps expected, "
                               "so a pulse was lost or the line is far from its table")
    for k in range(SETTLE_FIRST_EDGE + 2, delays.size):
        trio = delays[k - 2:k + 1]
        if abs(trio[0] - trio[1]) + abs(trio[1] - trio[2]) <= SETTLE_TOLERANCE * trio[2]:
            return float(trio.mean()), delays
    raise MeasureError(f"the line did not settle in {delays.size} edges")


def settled_cell_ps(path, level, expected_ps):
    """Settled cell delay in ps of a running point, and the cell delay of every edge."""
    wave = read_wrdata(path)
    for column in ("v(n0)", "v(n8)"):
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
    try:
        delay, delays = settled_delay(wave["time"], wave["v(n0)"], wave["v(n8)"], level, expected_ps * 8e-12)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return delay / 8 * 1e12, delays / 8 * 1e12


def running_period(cell_ps):
    """Reference period of a running point: its own DC line delay, but never under 600 MHz's."""
    return max(8 * cell_ps * 1e-12, 1 / FASTEST_REFERENCE)


def ratio_at(ratios, band, vc):
    """Running over DC delay at band and vc, from {(band, vc): ratio} of the measured points.

    Each measured band takes a straight line in vc through its points. A band between
    two measured bands takes their lines weighted by band index.
    """
    lines = {}
    for measured in sorted({key[0] for key in ratios}):
        points = sorted((vc_point, ratio) for (other, vc_point), ratio in ratios.items() if other == measured)
        if len(points) < 2:
            raise MeasureError(f"band {measured} has {len(points)} running points, two are needed")
        x, y = np.array(points).T
        lines[measured] = np.polyfit(x, y, 1)
    if band in lines:
        return float(np.polyval(lines[band], vc))
    below = [measured for measured in lines if measured < band]
    above = [measured for measured in lines if measured > band]
    if not below or not above:
        raise MeasureError(f"band {band} lies outside the measured bands {sorted(lines)}")
    low, high = max(below), min(above)
    share = (band - low) / (high - low)
    return float((1 - share) * np.polyval(lines[low], vc) + share * np.polyval(lines[high], vc))


def log_delay_at(vc_points, cell_ps, vc):
    """Cell delay at vc, interpolated linearly in log(delay) between table points."""
    x = np.asarray(vc_points, dtype=float)
    y = np.asarray(cell_ps, dtype=float)
    if x.size < 2 or x.shape != y.shape:
        raise MeasureError("a band table needs at least two points of vc and delay")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"band table vc is not increasing: {x.tolist()}")
    if np.any(y <= 0):
        raise MeasureError(f"band table holds a delay that is not positive: {y.tolist()}")
    if not x[0] <= vc <= x[-1]:
        raise MeasureError(f"vc {vc:g} V lies outside the band table ({x[0]:g} to {x[-1]:g} V)")
    return float(np.exp(np.interp(vc, x, np.log(y))))


def lock_point(bands, window, target_ps):
    """Fastest band that reaches target_ps inside the vc window, and the vc that gives it."""
    low, high = window
    if not low < high:
        raise MeasureError(f"empty vc window {low:g} to {high:g} V")
    for index, band in enumerate(bands):
        slow = log_delay_at(band["vc"], band["cell_ps"], low)
        fast = log_delay_at(band["vc"], band["cell_ps"], high)
        if not fast <= target_ps <= slow:
            continue
        inside = [vc for vc in band["vc"] if low < vc < high]
        x = np.array([low] + inside + [high])
        y = np.log([log_delay_at(band["vc"], band["cell_ps"], vc) for vc in x])
        if np.any(np.diff(y) >= 0):
            raise MeasureError(f"band {index} delay does not fall as vc rises inside the window")
        vc = float(np.interp(-math.log(target_ps), -y, x))
        return index, vc
    raise MeasureError(f"no band reaches {target_ps:g} ps between {low:g} and {high:g} V")


def relative_gain(band, vc, step=0.025):
    """(1/D) dD/dvc in 1/V at vc, from the band's log-linear table, as a positive number."""
    low = log_delay_at(band["vc"], band["cell_ps"], max(vc - step, band["vc"][0]))
    high = log_delay_at(band["vc"], band["cell_ps"], min(vc + step, band["vc"][-1]))
    span = min(vc + step, band["vc"][-1]) - max(vc - step, band["vc"][0])
    if not span > 0:
        raise MeasureError(f"no vc span around {vc:g} V in the band table")
    return round(math.log(low / high) / span, 4)


def drift(nominal_ps, supply_ps, cold_ps):
    """Supply sensitivity in %/% and temperature coefficient in ppm/K from three delays."""
    for name, value in (("nominal", nominal_ps), ("supply", supply_ps), ("cold", cold_ps)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} delay {value!r} is not a positive number")
    supply = (supply_ps / nominal_ps - 1) * 100 / (SUPPLY_STEP * 100)
    tc = (cold_ps / nominal_ps - 1) * 1e6 / -COOLER_K
    return supply, tc


# BIAS POLE

def normalised_step(t, x, t_step):
    """Share of the final change reached at each sample, checked to have settled."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if not t[0] < t_step < t[-1]:
        raise MeasureError(f"step time {t_step:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    start = np.interp(t_step, t, x)
    span = t[-1] - t_step
    final = np.mean(x[t >= t[-1] - span / 10])
    change = final - start
    if abs(change) < 1e-6:
        raise MeasureError(f"the node moved by only {change:g} V")
    share = (x - start) / change
    tail = share[t >= t[-1] - span / 5]
    if np.max(np.abs(tail - 1)) > BIAS_SETTLE:
        raise MeasureError(f"not settled: the last fifth of the run is {np.max(np.abs(tail - 1)):.3f} of the step away")
    return share


def time_constant(t, share, t_step):
    """First-order time constant: time from the step to 1 - 1/e of the final change."""
    t = np.asarray(t, dtype=float)
    share = np.asarray(share, dtype=float)
    after = t >= t_step
    if after.sum() < 2:
        raise MeasureError("no samples after the step")
    reached = crossings(t[after], share[after], 1 - math.exp(-1), "rise")[0]
    return float(reached - t_step)


def bias_tau(t, vcn, vcp, t_step):
    """Time constants of vcn, vcp and of their mean response, in seconds.

    vcp sets the PMOS stage and vcn the NMOS stage of each cell, and both carry the same
    current, so the delay follows the mean of their normalised responses.
    """
    share_n = normalised_step(t, vcn, t_step)
    share_p = normalised_step(t, vcp, t_step)
    return (time_constant(t, (share_n + share_p) / 2, t_step),
            time_constant(t, share_n, t_step), time_constant(t, share_p, t_step))


# DETECTOR

def pulse_after(t, clock, output, level):
    """Delay and width of the output pulse after each clock edge whose pulse completes."""
    edges = crossings(t, clock, level, "rise")
    rises = crossings(t, output, level, "rise")
    falls = crossings(t, output, level, "fall")
    found = []
    for k, edge in enumerate(edges):
        limit = edges[k + 1] if k + 1 < len(edges) else t[-1]
        rise = rises[(rises > edge) & (rises < limit)]
        if rise.size == 0:
            continue
        fall = falls[(falls > rise[0]) & (falls < limit)]
        if fall.size == 0:
            continue
        found.append((float(edge), float(rise[0] - edge), float(fall[0] - rise[0])))
    if not found:
        raise MeasureError("no complete output pulse after a clock edge")
    return found


def detector_timing(t, ref, fb, up, dn, level):
    """Reset pulse (the wider of up and dn) and clock to output delay on the last complete cycle."""
    try:
        up_pulses = pulse_after(t, ref, up, level)
    except MeasureError as error:
        raise MeasureError(f"up: {error}") from None
    try:
        dn_pulses = pulse_after(t, fb, dn, level)
    except MeasureError as error:
        raise MeasureError(f"dn: {error}") from None
    up_edge, up_delay, up_width = up_pulses[-1]
    dn_edge, dn_delay, dn_width = dn_pulses[-1]
    if abs(up_edge - dn_edge) > max(up_width, dn_width):
        raise MeasureError(f"last complete up and dn pulses follow different edges ({up_edge:g} and {dn_edge:g} s)")
    return {
        "pulse_ps": max(up_width, dn_width) * 1e12,
        "pulse_up_ps": up_width * 1e12,
        "pulse_dn_ps": dn_width * 1e12,
        "delay_ps": (up_delay + dn_delay) / 2 * 1e12,
        "delay_up_ps": up_delay * 1e12,
        "delay_dn_ps": dn_delay * 1e12,
    }


# MONITOR

def trip_points(t, vc, flags, level):
    """vc at which each flag asserts and releases over one rise and fall of vc."""
    t = np.asarray(t, dtype=float)
    vc = np.asarray(vc, dtype=float)
    peak = t[int(np.argmax(vc))]
    if not t[0] < peak < t[-1]:
        raise MeasureError("vc does not rise and fall back within the run")
    trips = {}
    for net, wave in flags.items():
        if net not in FLAGS:
            raise MeasureError(f"unknown monitor flag {net}")
        trip, release, direction = FLAGS[net]
        try:
            rises = crossings(t, wave, level, "rise")
            falls = crossings(t, wave, level, "fall")
        except MeasureError as error:
            raise MeasureError(f"{net}: {error}") from None
        if rises.size != 1 or falls.size != 1:
            raise MeasureError(f"{net} switches {rises.size + falls.size} times, not twice")
        asserted_rising = rises[0] < peak
        if asserted_rising != (direction == "rising"):
            raise MeasureError(f"{net} asserts while vc is {'rising' if asserted_rising else 'falling'}")
        trips[trip] = float(np.interp(rises[0], t, vc))
        trips[release] = float(np.interp(falls[0], t, vc))
    return trips


def trip_delays(t, vc, flags, level, trips):
    """Time from vc passing each slow-ramp trip to its flag switching, over one rise and fall
    of vc; each flag must switch on the same ramp and after vc passed its trip."""
    t = np.asarray(t, dtype=float)
    vc = np.asarray(vc, dtype=float)
    top = int(np.argmax(vc))
    if not 0 < top < t.size - 1:
        raise MeasureError("vc does not rise and fall back within the run")
    legs = {"rising": (t[:top + 1], vc[:top + 1], "rise"), "falling": (t[top:], vc[top:], "fall")}
    delays = {}
    for net, wave in flags.items():
        if net not in FLAGS:
            raise MeasureError(f"unknown monitor flag {net}")
        trip, release, direction = FLAGS[net]
        other = "falling" if direction == "rising" else "rising"
        for name, edge, leg in ((trip, "rise", direction), (release, "fall", other)):
            try:
                switched = crossings(t, wave, level, edge)
            except MeasureError as error:
                raise MeasureError(f"{net}: {error}") from None
            if switched.size != 1:
                raise MeasureError(f"{net} switches {switched.size} times on its {edge}, not once")
            times, values, sense = legs[leg]
            if not times[0] <= switched[0] <= times[-1]:
                raise MeasureError(f"{net} {'asserts' if edge == 'rise' else 'releases'} after vc has turned")
            if not isinstance(trips.get(name), (int, float)):
                raise MeasureError(f"no trip {name} for {net}")
            passed = crossings(times, values, trips[name], sense)
            if passed[0] > switched[0]:
                raise MeasureError(f"{net} switches {(passed[0] - switched[0]) * 1e9:.1f} ns before vc "
                                   f"passes its {name} trip")
            delays[name] = float(switched[0] - passed[0])
    return delays


def monitor_lines(ports):
    """Instance, flag loads and saved vectors of the monitor deck for its port list."""
    unknown = [port for port in ports if port not in MONITOR_NETS]
    if unknown:
        raise MeasureError(f"vc_mon has ports that the fit does not know: {unknown}")
    for port in ("vc", "vc_low", "vc_high", "ibias", "vdd", "vss"):
        if port not in ports:
            raise MeasureError(f"vc_mon has no port {port}")
    flags = [port for port in ports if port in FLAGS]
    instance = "Xmon " + " ".join(MONITOR_NETS[port] for port in ports) + " vc_mon\n"
    loads = "".join(f"Xload_{flag} 0 {flag} 0 0 vdd vdd q_{flag} sky130_fd_sc_hd__dfxtp_1\n" for flag in flags)
    return instance + loads, flags


# PUMP

def pump_table(path):
    wave = read_wrdata(path)
    for column in ("vc", "up_a", "dn_a"):
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
    if wave["vc"].shape != (len(PUMP_VC),) or np.max(np.abs(wave["vc"] - PUMP_VC)) > 1e-6:
        raise MeasureError(f"{path}: vc points {wave['vc'].tolist()} are not {list(PUMP_VC)}")
    up = wave["up_a"] * 1e6
    dn = wave["dn_a"] * 1e6
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError(f"{path}: a held pump current is not positive (sign or hold broken)")
    return {"vc": list(PUMP_VC), "up_ua": [round(float(x), 3) for x in up], "dn_ua": [round(float(x), 3) for x in dn]}


def feedback_edges(vdd, errors, period=CHARGE_PERIOD, start=CHARGE_START, rise=LINE_RISE, fall=LINE_FALL):
    """PWL points of the n8 source: one edge a cycle, each late by its error on the n0 edge."""
    if not errors:
        raise MeasureError("no phase errors to run")
    if max(abs(error) for error in errors) >= min(start, period / 2 - rise):
        raise MeasureError(f"a phase error of {max(abs(e) for e in errors) * 1e12:g} ps does not fit the cycle")
    points = [(0.0, 0.0)]
    for k, error in enumerate(errors):
        edge = start + k * period + error
        points += [(edge, 0.0), (edge + rise, vdd), (edge + period / 2, vdd), (edge + period / 2 + fall, 0.0)]
    rows = [" ".join(f"{time:.6e} {level:g}" for time, level in points[k:k + 4]) for k in range(0, len(points), 4)]
    return "\n+ ".join(rows)


def charge_cycles(t, n0, n8, current, level, period=CHARGE_PERIOD):
    """Phase error (n8 less its nearest n0 edge) and charge into vc of each cycle, the cycle
    running from half a period before its n0 edge to half a period after it."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 2 or current.shape != t.shape:
        raise MeasureError("time and current must have the same length, two samples or more")
    ref = crossings(t, n0, level, "rise")
    fb = crossings(t, n8, level, "rise")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    errors, charges = [], []
    for edge in ref:
        if edge - period / 2 < t[0] or edge + period / 2 > t[-1]:
            continue
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) >= period / 4:
            raise MeasureError(f"no n8 edge within a quarter period of the n0 edge at {edge:g} s")
        errors.append(nearest - edge)
        charges.append(np.interp(edge + period / 2, t, charge) - np.interp(edge - period / 2, t, charge))
    if not errors:
        raise MeasureError("no whole cycle in the run")
    return np.array(errors), np.array(charges)


def charge_line(errors, charges):
    """Gain in A (charge per second of error) and offset in s of charge = gain * (error - offset),
    fitted through cycles whose charges change sign."""
    e = np.asarray(errors, dtype=float)
    q = np.asarray(charges, dtype=float)
    if e.ndim != 1 or e.shape != q.shape or e.size < 3:
        raise MeasureError(f"{e.size} errors and {q.size} charges cannot be fitted")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        raise MeasureError("an error or a charge is not finite")
    if np.ptp(e) <= 0:
        raise MeasureError("the errors do not vary")
    if not (q.min() < 0 < q.max()):
        raise MeasureError(f"the charge keeps one sign ({q.min():g} to {q.max():g} C) over "
                           f"{e.min() * 1e12:.1f} to {e.max() * 1e12:.1f} ps")
    gain, intercept = np.polyfit(e, q, 1)
    if not gain > 0:
        raise MeasureError(f"the charge falls as the error rises ({gain:g} A), so up and down are swapped")
    return float(gain), float(-intercept / gain)


# RUNS

class Runner:
    """Writes and simulates the fit decks in one folder and books the CPU time of each part."""

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir)
        self.costs = {}

    @staticmethod
    def compose(template, values=None, replace=None):
        path = DECKS / template
        text = path.read_text()
        if values:
            text = bench.set_params(text, values, path.name)
        for old, new in (replace or {}).items():
            if text.count(old) != 1:
                raise MeasureError(f"{path.name}: no single '{old.strip()}' to replace")
            text = text.replace(old, new)
        return text

    def run(self, part, template, values=None, replace=None, includes=0):
        text = self.compose(template, values, replace)
        deck = bench.write_run_deck(self.run_dir, f"{part}.sp", text, includes, template)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            bench.simulate(self.run_dir, deck, f"{part}.log")
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.costs[part] = self.costs.get(part, 0.0) + used
        return (self.run_dir / f"{part}.log").read_text()


def running_line(runner, part, vdd, points):
    """Settled cell delay in ps, and that of every edge, at each point (band, vc, reference
    period, expected cell delay in ps), all in one ngspice session."""
    bands = " ".join(str(band) for band, _, _, _ in points)
    controls = " ".join(f"{vc:.6f}" for _, vc, _, _ in points)
    periods = " ".join(f"{period:.6e}" for _, _, period, _ in points)
    runner.run(part, "running.sp", {"tmax": TMAX_TABLE}, {
        "compose point_band values 0\n": f"compose point_band values {bands} 0\n",
        "compose point_vc values 0.9\n": f"compose point_vc values {controls} 0.9\n",
        "compose point_period values 1.6667e-9\n": f"compose point_period values {periods} 1.6667e-9\n",
        "wrdata running_{$point}.txt": f"wrdata {part}_{{$point}}.txt",
    }, includes=1)
    return [settled_cell_ps(runner.run_dir / f"{part}_{index}.txt", vdd / 2, expected)
            for index, (_, _, _, expected) in enumerate(points)]


def line_table(runner, vdd):
    """Cell delay against vc in each band as the line runs: the DC table, one edge a point,
    scaled by the ratio of running to DC delay at the running points."""
    controls = " ".join(vc_text(vc) for vc in reversed(LINE_VC))
    runner.run("line", "line.sp", {"tmax": TMAX_TABLE}, {
        "foreach band 0\n": f"foreach band {' '.join(str(band) for band in range(BANDS))}\n",
        "foreach control 0.9\n": f"foreach control {controls}\n",
    }, includes=1)
    table = []
    for band in range(BANDS):
        table.append([cell_delay_ps(runner.run_dir / f"line_nominal_b{band}_{vc_text(vc)}.txt", vdd / 2)
                      for vc in LINE_VC])

    # RUNNING POINTS
    points = []
    for band, vc in RUNNING_POINTS:
        dc = table[band][LINE_VC.index(vc)]
        points.append((band, vc, running_period(dc), dc))
    measured = running_line(runner, "running", vdd, points)
    ratios = {(band, vc): delay / dc for (band, vc, _, dc), (delay, _) in zip(points, measured)}

    bands = []
    for band in range(BANDS):
        delays = [dc * ratio_at(ratios, band, vc) for vc, dc in zip(LINE_VC, table[band])]
        bands.append({"vc": list(LINE_VC), "cell_ps": [round(delay, 3) for delay in delays]})
    record = {
        "dc_cell_ps": [[round(delay, 3) for delay in row] for row in table],
        "running": [{"band": band, "vc": vc, "period_ps": round(period * 1e12, 2), "dc_cell_ps": round(dc, 3),
                     "cell_ps": round(delay, 3), "edges": len(delays)}
                    for (band, vc, period, dc), (delay, delays) in zip(points, measured)],
    }
    (runner.run_dir / "line_running.json").write_text(json.dumps(record, indent=2) + "\n")
    return bands


def line_drift(runner, vdd, band, vc, part="drift"):
    control = vc_text(vc)
    runner.run(part, "line.sp", {"tmax": TMAX_DRIFT}, {
        "foreach case nominal\n": "foreach case nominal supply_high cold\n",
        "foreach band 0\n": f"foreach band {band}\n",
        "foreach control 0.9\n": f"foreach control {control}\n",
    }, includes=1)
    delay = {}
    for case, supply in (("nominal", vdd), ("supply_high", vdd * (1 + SUPPLY_STEP)), ("cold", vdd)):
        delay[case] = cell_delay_ps(runner.run_dir / f"line_{case}_b{band}_{control}.txt", supply / 2)
    return delay


def bias_step(runner, vc):
    start = round(vc - BIAS_STEP_V / 2, 3)
    runner.run("bias", "bias.sp", {"vstart": start, "vstep": BIAS_STEP_V}, includes=1)
    wave = read_wrdata(runner.run_dir / "bias.txt")
    for column in ("v(vcn)", "v(vcp)"):
        if column not in wave:
            raise MeasureError(f"bias.txt: no column {column}")
    return start, bias_tau(wave["time"], wave["v(vcn)"], wave["v(vcp)"], BIAS_T_STEP)


def monitor_trips(runner, vdd, search_slew=False):
    """Trips and releases on the slow ramp; with search_slew the run goes on to the fast ramp
    that monitor_delays reads."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if "vc_mon" not in bench.netlist_blocks(netlist):
        netlist = (ROOT / "spice" / "vc_mon.spice").read_text()
    ports = subckt_ports(netlist, "vc_mon")
    lines, flags = monitor_lines(ports)
    nets = ["vc"] + flags
    runner.run("monitor", "monitor.sp", includes=2, replace={
        "Xmon vc vc_low vc_high vc_in_low vc_in_high imon vdd 0 vc_mon\n": lines,
        "save vc vc_low vc_high vc_in_low vc_in_high\n": f"save {' '.join(nets)}\n",
        "wrdata monitor.txt v(vc) v(vc_low) v(vc_high) v(vc_in_low) v(vc_in_high)\n":
            f"wrdata monitor.txt {' '.join(f'v({net})' for net in nets)}\n",
        "wrdata monitor_fast.txt v(vc) v(vc_low) v(vc_high) v(vc_in_low) v(vc_in_high)\n":
            f"wrdata monitor_fast.txt {' '.join(f'v({net})' for net in nets)}\n",
        "set search_slew = 0\n": f"set search_slew = {int(search_slew)}\n",
    })
    wave = read_wrdata(runner.run_dir / "monitor.txt")
    trips = trip_points(wave["time"], wave["v(vc)"], {flag: wave[f"v({flag})"] for flag in flags}, vdd / 2)
    for flag in ("vc_in_low", "vc_in_high"):
        if flag not in flags:
            trip, release, _ = FLAGS[flag]
            trips[trip] = trips[release] = INNER_PAIR_MISSING
    return {name: trips[name] for name in ("low", "low_release", "high", "high_release",
                                           "in_low", "in_low_release", "in_high", "in_high_release")}


def monitor_delays(runner, vdd, trips):
    """Each flag's delay in ns at the search slew of the monitor run, and its trips there."""
    wave = read_wrdata(runner.run_dir / "monitor_fast.txt")
    flags = {flag: wave[f"v({flag})"] for flag in FLAGS if f"v({flag})" in wave}
    try:
        delays = trip_delays(wave["time"], wave["v(vc)"], flags, vdd / 2, trips)
        fast = trip_points(wave["time"], wave["v(vc)"], flags, vdd / 2)
    except MeasureError as error:
        raise MeasureError(f"monitor_fast.txt: {error}") from None
    for flag in ("vc_in_low", "vc_in_high"):
        if flag not in flags:
            trip, release, _ = FLAGS[flag]
            delays[trip] = delays[release] = INNER_PAIR_MISSING
    delays = {name: delays[name] if isinstance(delays[name], str) else round(delays[name] * 1e9, 2)
              for name in MONITOR_TRIPS}
    return delays, {f"fast_trip_{name}_v": value for name, value in fast.items()}


def detector(runner, vdd):
    runner.run("detector", "detector.sp")
    wave = read_wrdata(runner.run_dir / "detector.txt")
    return detector_timing(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(up)"], wave["v(dn)"], vdd / 2)


def charge_run(runner, vdd, vc, errors, tmax, part, period=CHARGE_PERIOD, start=CHARGE_START,
               edges=(LINE_RISE, LINE_FALL)):
    """Errors and charges of the cycles of one run of the charge deck, its n0 and n8 ramps
    edges (rise, fall) long."""
    rise, fall = edges
    stop = start + (len(errors) - 0.4) * period
    values = {"vlock": vc_text(vc), "tper": f"{period:.6e}", "tstart": f"{start:.6e}", "rise": f"{rise:.6e}",
              "fall": f"{fall:.6e}", "tmax": tmax, "tstop": f"{stop:.6e}"}
    runner.run(part, "charge.sp", values, {
        "FEEDBACK_EDGES": feedback_edges(vdd, errors, period, start, rise, fall),
        "wrdata charge.txt": f"wrdata {part}.txt",
    })
    wave = read_wrdata(runner.run_dir / f"{part}.txt")
    for column in ("v(n0)", "v(n8)", "i(vhold)"):
        if column not in wave:
            raise MeasureError(f"{part}.txt: no column {column}")
    try:
        return charge_cycles(wave["time"], wave["v(n0)"], wave["v(n8)"], wave["i(vhold)"], vdd / 2, period)
    except MeasureError as error:
        raise MeasureError(f"{part}.txt: {error}") from None



def line_edges(runner, vdd, band, vc, period, part):
    """Rail-to-rail ramps (rise, fall) in s that stand for the running line's n0 and n8 edges
    at the point: the mean 20 to 80 % time of their last edges over 0.6."""
    running_line(runner, part, vdd, [(band, vc, period, period / 8 * 1e12)])
    path = runner.run_dir / f"{part}_0.txt"
    wave = read_wrdata(path)
    ramps = []
    for edge in ("rise", "fall"):
        try:
            times = [transition_time(wave["time"], wave[node], vdd, edge) for node in ("v(n0)", "v(n8)")]
        except (MeasureError, KeyError) as error:
            raise MeasureError(f"{path.name}: {error}") from None
        ramps.append(float(np.mean(times)) / 0.6)
    return tuple(ramps)


def curve_run(runner, vdd, vc, period, edges, centre, part):
    """Errors and charges of the near and wide steps about centre."""
    steps = [centre + step for step in NEAR_STEPS + WIDE_STEPS]
    errors, charges = charge_run(runner, vdd, vc, steps, CURVE_TMAX, part, period, START_SHARE * period, edges)
    return errors[CURVE_SKIP:], charges[CURVE_SKIP:]


def pump_curve(runner, vdd, band, vc, period, name):
    """Charge per cycle against phase error at vc, with edges a period apart shaped as the
    running line's in the band: the coarse zero from the DC state, then the curve about it,
    run again while its zero lies more than RECENTRE_PS from the run's centre. Writes name.csv."""
    edges = line_edges(runner, vdd, band, vc, period, f"{name}_edges")
    start = START_SHARE * period
    errors, charges = charge_run(runner, vdd, vc, list(COARSE_ERRORS), CHARGE_TMAX_COARSE, f"{name}_coarse",
                                 period, start, edges)
    _, coarse = charge_line(errors[CHARGE_SKIP:], charges[CHARGE_SKIP:])
    centre = round(coarse * 1e12, 1) * 1e-12
    for attempt in range(RECENTRE_RUNS + 1):
        errors, charges = curve_run(runner, vdd, vc, period, edges, centre, f"{name}_{attempt}")
        figures = charge_figures.curve_figures(errors, charges, centre)
        if abs(figures["zero"] - centre) <= RECENTRE_PS * 1e-12:
            break
        centre = round(figures["zero"] * 1e12, 1) * 1e-12
    np.savetxt(runner.run_dir / f"{name}.csv", np.column_stack([errors * 1e12, charges * 1e15]),
               header="error_ps charge_fc", fmt="%.5f")
    return {"vc_v": round(vc, 3), "offset_ps": round(figures["zero"] * 1e12, 2),
            "gain_ua": round(figures["near"] * 1e6, 2),
            "chord_up_ua": round(figures["chord_up"] * 1e6, 2), "chord_dn_ua": round(figures["chord_dn"] * 1e6, 2),
            "reach_up_ps": round(figures["reach_up"] * 1e12, 2), "reach_dn_ps": round(figures["reach_dn"] * 1e12, 2),
            "linearity_up": round(figures["linearity_up"], 4), "linearity_dn": round(figures["linearity_dn"], 4),
            "runs": attempt + 1, "rise_ps": round(edges[0] * 1e12, 1), "fall_ps": round(edges[1] * 1e12, 1)}


def window(runner, supply=None, near=None, part="window"):
    """The sampler's early and late window in ps, at the corner's vdd or at supply (V).

    With near, the window expected there, each edge is bisected inside a bracket of
    WINDOW_STEPS steps of the full bisection's grid around it, which ends on that grid in
    fewer runs. The full bracket is run when an edge lies outside.
    """
    replace = {}
    if supply is not None:
        if not 0.5 < supply < 2.5:
            raise MeasureError(f"the window's supply must be in volts, got {supply!r}")
        replace[".param supply = {vdd}\n"] = f".param supply = {supply:.4f}\n"
    full = dict(replace)
    if near is not None:
        for side, sign in (("early", -1), ("late", 1)):
            edge = near.get(side) if isinstance(near, dict) else None
            if isinstance(edge, bool) or not isinstance(edge, (int, float)) or not 0 < edge < WINDOW_FULL_PS:
                raise MeasureError(f"the window's {side} edge to bracket must lie inside {WINDOW_FULL_PS} ps, "
                                   f"got {edge!r}")
            inside = max(round(edge / WINDOW_GRID_PS) - WINDOW_STEPS // 2, 0) * WINDOW_GRID_PS
            replace[f"set {side}_inside = 0\n"] = f"set {side}_inside = {sign * inside:.5f}e-12\n"
            replace[f"set {side}_outside = {sign * WINDOW_FULL_PS:.0f}e-12\n"] = \
                f"set {side}_outside = {sign * (inside + WINDOW_STEPS * WINDOW_GRID_PS):.5f}e-12\n"
        replace["set halvings = 7\n"] = f"set halvings = {WINDOW_STEPS.bit_length() - 1}\n"
    names = ["window_early_ps", "window_late_ps"]
    try:
        found = read_figures(runner.run(part, "window.sp", replace=replace), names, f"{part}.log")
    except MeasureError:
        if near is None:
            raise
        found = read_figures(runner.run(part, "window.sp", replace=full), names, f"{part}.log")
    return {"early": round(found["window_early_ps"], 2), "late": round(found["window_late_ps"], 2)}


def window_near(window, share):
    """The window at vdd carried to share times vdd, for the bracket of the window there."""
    if not 0.5 < share < 1.5:
        raise MeasureError(f"the window's supply must be a share of vdd, got {share!r}")
    return {side: edge * share ** WINDOW_SUPPLY_POWER for side, edge in window.items()}


def loop_cap(runner, vc):
    """Capacitance of the vc node at vc with every block on it, as the pump's charge sees it."""
    text = runner.run("cap", "cap.sp", {"vhold": vc_text(vc)})
    value = read_figures(text, ["cap_f"], "cap.log")["cap_f"]
    if not 1e-15 < value < 1e-9:
        raise MeasureError(f"loop capacitor {value:g} F is not a capacitor of this loop")
    return value


# SUPPLY STEP
# The running line at the 600 MHz lock point with vc held, through a supply step of 5 %
# down in 10 ns. The supply term of the model's line is fitted to its delay in every cycle.

STEP_PERIOD = 1 / 600e6
STEP_DROP = 0.05
STEP_RAMP = 10e-9
STEP_AT = 25e-9           # the line rings for about 12 cycles after the reference starts
STEP_STOP = 55e-9         # 12 cycles after the ramp
TMAX_STEP = 10e-12
STEP_LEVEL_CYCLES = 4     # cycles before the step, and at the end, that give each level
STEP_SETTLED_PS = 1.0     # largest spread of delay over those cycles
# Range of the fast term's time constant in ns. One sample a cycle cannot tell a shorter
# one from a lead, and a longer one would reach into the drift runs' ramps.
STEP_TAU_NS = (0.2, 20.0)
NO_SUPPLY_STEP = {"supply_curve": 0.0, "supply_fast_pct_per_pct": 0.0, "supply_fast_tau_ns": 1.0}


def cycle_delays(t, n0, n8, supply):
    """Arrival time and delay of every edge through the line.

    The line passes edges in order, so n8 edge k is paired with n0 edge k by count, even
    where it arrives after the next one has entered. Each node is timed where it crosses
    half the supply of that moment.
    """
    t = np.asarray(t, dtype=float)
    n0, n8, supply = (np.asarray(x, dtype=float) for x in (n0, n8, supply))
    if not t.size == n0.size == n8.size == supply.size or t.size < 2:
        raise MeasureError("time, n0, n8 and supply need the same number of samples, two or more")
    if n0[0] >= supply[0] / 2 or n8[0] >= supply[0] / 2:
        raise MeasureError("n0 or n8 does not start low, so the DC state is not the one expected")
    launches = crossings(t, n0 - supply / 2, 0.0, "rise")
    arrivals = crossings(t, n8 - supply / 2, 0.0, "rise")
    if not 0 <= launches.size - arrivals.size <= 1:
        raise MeasureError(f"{launches.size} edges enter the line and {arrivals.size} leave it")
    delays = arrivals - launches[:arrivals.size]
    if np.any(delays <= 0):
        raise MeasureError("an n8 edge arrives before the n0 edge that launches it")
    if np.any(np.abs(np.diff(delays)) > np.median(delays) / 4):
        raise MeasureError("the delay jumps by over a quarter between cycles, so an edge was lost")
    return arrivals, delays


def supply_lowpass(t, x, tau):
    """First-order low-pass of x(t), exact where x is linear between samples, settled at the start."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    h = np.diff(t)
    decay = np.exp(-h / tau)
    ramp = np.diff(x) / h * tau * (1 - decay)
    out = np.empty_like(x)
    out[0] = x[0]
    for k in range(h.size):
        out[k + 1] = x[k + 1] - ramp[k] - decay[k] * (x[k] - out[k])
    return out


def supply_response(t, x, static, curve, fast, tau):
    """Relative delay change of the model's line for the relative supply change x(t)."""
    x = np.asarray(x, dtype=float)
    return static * x + curve * x ** 2 + fast * (x - supply_lowpass(t, x, tau))


def fit_supply_step(arrivals, delays, t, supply, vdd, static, step_at):
    """Curvature and fast term of the supply that, with the static term, give the delay of each cycle.

    The fast term is a first-order high-pass of the supply. Both are fitted by least squares
    over the cycles from just before the step to the end of the run, at each cycle's n8
    edge, where the model takes them.
    """
    arrivals = np.asarray(arrivals, dtype=float)
    delays = np.asarray(delays, dtype=float)
    t = np.asarray(t, dtype=float)
    x = np.asarray(supply, dtype=float) / vdd - 1
    before = np.flatnonzero(arrivals <= step_at)
    if before.size < STEP_LEVEL_CYCLES or arrivals.size - before.size < 2 * STEP_LEVEL_CYCLES:
        raise MeasureError(f"{before.size} cycles before the step and {arrivals.size - before.size} after "
                           f"are too few for the levels of {STEP_LEVEL_CYCLES} cycles")
    levels = []
    for name, cycles in (("before the step", delays[before[-STEP_LEVEL_CYCLES:]]),
                         ("at the end", delays[-STEP_LEVEL_CYCLES:])):
        if np.ptp(cycles) > STEP_SETTLED_PS * 1e-12:
            raise MeasureError(f"the delay is not settled {name}: it moves by {np.ptp(cycles) * 1e12:.2f} ps "
                               f"over {STEP_LEVEL_CYCLES} cycles")
        levels.append(float(np.mean(cycles)))
    level, settled = levels
    x_end = float(np.interp(arrivals[-1], t, x))
    if abs(x_end) < 1e-3:
        raise MeasureError(f"the supply ends {x_end * 100:.3f} % from vdd, so it did not step")

    # CURVATURE AND FAST TERM
    window = np.arange(before[-STEP_LEVEL_CYCLES], arrivals.size)
    x_cycles = np.interp(arrivals[window], t, x)
    target = delays[window] / level - 1 - static * x_cycles

    def terms_and_error(log_tau):
        high = np.interp(arrivals[window], t, x - supply_lowpass(t, x, math.exp(log_tau) * 1e-9))
        columns = np.column_stack([x_cycles ** 2, high])
        solution, _, rank, _ = np.linalg.lstsq(columns, target, rcond=None)
        if rank < 2:
            raise MeasureError("the supply's square and its high-pass cannot be told apart")
        return solution, float(np.sum((target - columns @ solution) ** 2))

    # The time constant is searched on a grid and refined around its best point. A best
    # point at either end of the range is kept there.
    grid = np.linspace(math.log(STEP_TAU_NS[0]), math.log(STEP_TAU_NS[1]), 60)
    best = int(np.argmin([terms_and_error(point)[1] for point in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if terms_and_error(left)[1] < terms_and_error(right)[1]:
            high = right
        else:
            low = left
    tau_ns = math.exp((low + high) / 2)
    (curve, fast), _ = terms_and_error(math.log(tau_ns))
    curve, fast = float(curve), float(fast)

    # AGREEMENT
    relative = supply_response(t, x, static, curve, fast, tau_ns * 1e-9)
    model = level * (1 + np.interp(arrivals[window], t, relative))
    change = delays[window] - level
    peak = float(change[np.argmax(np.abs(change))])
    return {
        "supply_curve": curve,
        "supply_fast_pct_per_pct": fast,
        "supply_fast_tau_ns": tau_ns,
        "level_ps": level * 1e12,
        "settled_pct_per_pct": (settled / level - 1) / x_end,
        "peak_change_ps": peak * 1e12,
        "error_pct": float(np.max(np.abs(model - delays[window]))) / abs(peak) * 100,
        "cycles": window.size,
        "model_ps": model * 1e12,
        "line_ps": delays[window] * 1e12,
        "arrivals_ns": arrivals[window] * 1e9,
    }


def vc_charge(t, current, start, stop):
    """Charge that the circuit on vc puts onto it from start to stop, beyond its current just
    before start. On the loop capacitor it would move vc by this over the capacitance."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    before = (t >= start - 2 * STEP_PERIOD) & (t < start)
    inside = (t >= start) & (t <= stop)
    if before.sum() < 2 or inside.sum() < 2:
        raise MeasureError("too few samples around the step for vc's charge")

    def area(y, x):
        return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))

    rest = area(current[before], t[before]) / (t[before][-1] - t[before][0])
    return area(current[inside] - rest, t[inside])


def supply_step(runner, vdd, band, vc, static):
    """The supply terms of the model's line at the lock point, and the details of their fit."""
    runner.run("supply_step", "supply_step.sp", {
        "tmax": TMAX_STEP, "period": STEP_PERIOD, "control": vc_text(vc), "code": band,
        "step_at": STEP_AT, "ramp": STEP_RAMP, "drop": STEP_DROP, "tstop": STEP_STOP}, includes=1)
    path = runner.run_dir / "supply_step.txt"
    wave = read_wrdata(path)
    for column in ("v(n0)", "v(n8)", "v(vdd)", "i(vvc)"):
        if column not in wave:
            raise MeasureError(f"{path.name}: no column {column}")
    if wave["time"][-1] < STEP_STOP * (1 - 1e-6):
        raise MeasureError(f"{path.name}: the run ends at {wave['time'][-1]:g} s, before {STEP_STOP:g} s")
    try:
        arrivals, delays = cycle_delays(wave["time"], wave["v(n0)"], wave["v(n8)"], wave["v(vdd)"])
        found = fit_supply_step(arrivals, delays, wave["time"], wave["v(vdd)"], vdd, static, STEP_AT)
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    charge = vc_charge(wave["time"], wave["i(vvc)"], STEP_AT, STEP_AT + STEP_RAMP)
    np.savetxt(runner.run_dir / "supply_step_cycles.csv",
               np.column_stack([found["arrivals_ns"], found["line_ps"], found["model_ps"]]),
               header="n8_ns line_ps model_ps", fmt="%.4f")
    terms = {key: round(found[key], 4) for key in NO_SUPPLY_STEP}
    details = {"step_band": band, "step_vc_v": vc, "step_cell_ps": found["level_ps"] / 8,
               "step_settled_pct_per_pct": round(found["settled_pct_per_pct"], 4),
               "step_peak_change_ps": round(found["peak_change_ps"], 2),
               "step_fit_error_pct": round(found["error_pct"], 2),
               "step_vc_charge_fc": round(charge * 1e15, 3)}
    return terms, details


# FIT

def blocks(run_dir, corner, references=(600e6, 300e6), flag_timing=True):
    """The corner's block measurements that a loop bench needs, without the drift runs, with
    the pump's charge curve at the lock point of each reference. Without flag_timing the
    monitor's delays at a search's slew and the window at the stepped supply are left out,
    for a run with forced pins that reads no flag, and each monitor delay is the gate delay.
    Returns params, details and the CPU seconds of each part."""
    run_dir = Path(run_dir)
    vdd = float(corner["vdd"])
    runner = Runner(run_dir)
    details = {}

    trips = monitor_trips(runner, vdd, search_slew=flag_timing)
    if flag_timing:
        delays, fast_trips = monitor_delays(runner, vdd, trips)
        details.update(fast_trips)
    else:
        delays = {name: model.GATE * 1e9 for name in MONITOR_TRIPS}
    bands = line_table(runner, vdd)
    band, vc = lock_point(bands, (trips["low"], trips["high_release"]), TARGET_PS)
    vc = round(vc, 3)
    details.update(drift_band=band, drift_vc_v=vc)

    bias_vc, (tau, tau_n, tau_p) = bias_step(runner, vc)
    details.update(bias_vc_start_v=bias_vc, bias_tau_n_ns=tau_n * 1e9, bias_tau_p_ns=tau_p * 1e9)

    runner.run("pump", "pump.sp")
    pump = pump_table(run_dir / "pump.txt")
    timing = detector(runner, vdd)
    details.update(pulse_up_ps=timing["pulse_up_ps"], pulse_dn_ps=timing["pulse_dn_ps"],
                   detector_delay_up_ps=timing["delay_up_ps"], detector_delay_dn_ps=timing["delay_dn_ps"])

    # PUMP CHARGE
    # Taken at the vc that the search keeps at each reference, which can lie in another band
    # than the drift runs' lock point. The loop capacitance is taken at the first.
    charges = {}
    for fref in references:
        name = f"{fref / 1e6:g}"
        kept = model.search_band({"vdd": vdd, "trips_v": trips, "bands": bands}, fref)
        curve = pump_curve(runner, vdd, kept.band, kept.vc, 1.0 / fref, f"charge{name}")
        charges[name] = {key: curve[key] for key in model.CHARGE_KEYS}
        details.update({f"charge{name}_{key}": value for key, value in curve.items()})
    first = charges[f"{references[0] / 1e6:g}"]["vc_v"]

    params = {
        "corner": corner["name"],
        "vdd": vdd,
        "temp": float(corner["temp"]),
        "bands": bands,
        "bias_tau_ns": round(tau * 1e9, 4),
        "pump": pump,
        "pulse_ps": round(timing["pulse_ps"], 2),
        "detector_delay_ps": round(timing["delay_ps"], 2),
        "trips_v": {name: value if isinstance(value, str) else round(value, 4) for name, value in trips.items()},
        "window_ps": window(runner),
        "cap_f": loop_cap(runner, first),
        "supply_pct_per_pct": 0.0,
        "tc_ppm_per_k": 0.0,
        **NO_SUPPLY_STEP,
        "charge": charges,
        "monitor_delay_ns": delays,
    }
    if flag_timing:
        params["window_step_ps"] = window(runner, round(vdd * STEPPED_SUPPLY, 4),
                                          window_near(params["window_ps"], STEPPED_SUPPLY), "window_step")
    return {"params": params, "details": details, "cpu_s": runner.costs}


def measure(run_dir, corner, drift_runs=True, **parts):
    """Block parameters of the loop model at one corner, also written to run_dir/params.json.

    corner holds the corner's name, vdd and temp. The decks include $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST, which carry the corner's models and the blocks. Every bench that
    calls this measures its blocks itself, in its own run folder.
    """
    run_dir = Path(run_dir)
    vdd = float(corner["vdd"])
    record = blocks(run_dir, corner, **parts)
    params, details = record["params"], dict(record["details"])
    costs = dict(record["cpu_s"])

    # Without the drift runs the model has no supply or temperature terms, which suits a
    # run that ramps neither.
    if drift_runs:
        runner = Runner(run_dir)
        bands, trips = params["bands"], params["trips_v"]
        band, vc = details["drift_band"], details["drift_vc_v"]
        delay = line_drift(runner, vdd, band, vc)
        supply, tc = drift(delay["nominal"], delay["supply_high"], delay["cold"])
        params.update(supply_pct_per_pct=round(supply, 4), tc_ppm_per_k=round(tc, 2))
        details.update(drift_cell_ps=delay["nominal"], gain208_per_v=relative_gain(bands[band], vc))
        step_terms, step_details = supply_step(runner, vdd, band, vc, supply)
        params.update(step_terms)
        details.update(step_details)

        # The 300 MHz lock point has its own drift, for the line's rows there.
        slow_band, slow_vc = lock_point(bands, (trips["low"], trips["high_release"]), SLOW_TARGET_PS)
        slow_vc = round(slow_vc, 3)
        slow = line_drift(runner, vdd, slow_band, slow_vc, part="drift417")
        slow_supply, slow_tc = drift(slow["nominal"], slow["supply_high"], slow["cold"])
        details.update(drift417_band=slow_band, drift417_vc_v=slow_vc, drift417_cell_ps=slow["nominal"],
                       supply417_pct_per_pct=round(slow_supply, 4), tc417_ppm_per_k=round(slow_tc, 2),
                       gain417_per_v=relative_gain(bands[slow_band], slow_vc))
        costs.update(runner.costs)

    (run_dir / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    record = {"details": details, "cpu_s": costs}
    (run_dir / "fit_details.json").write_text(json.dumps(record, indent=2) + "\n")
    return params


def figures(params, details=None):
    """Figures of a parameter dict and its details, by printed name."""
    values = {}
    for k, band in enumerate(params["bands"]):
        for vc, delay in zip(band["vc"], band["cell_ps"]):
            values[f"fit_band{k}_ps_at_{vc_name(vc)}"] = delay
    values["fit_bias_tau_ns"] = params["bias_tau_ns"]
    for vc, up, dn in zip(params["pump"]["vc"], params["pump"]["up_ua"], params["pump"]["dn_ua"]):
        values[f"fit_icp_up_ua_at_{vc_name(vc)}"] = up
        values[f"fit_icp_dn_ua_at_{vc_name(vc)}"] = dn
    values["fit_pulse_ps"] = params["pulse_ps"]
    values["fit_detector_delay_ps"] = params["detector_delay_ps"]
    for name, value in params["trips_v"].items():
        values[f"fit_trip_{name}_v"] = value
    values["fit_window_early_ps"] = params["window_ps"]["early"]
    values["fit_window_late_ps"] = params["window_ps"]["late"]
    values["fit_cap_pf"] = params["cap_f"] * 1e12
    values["fit_supply_pct_per_pct"] = params["supply_pct_per_pct"]
    values["fit_tc_ppm_per_k"] = params["tc_ppm_per_k"]
    for key in NO_SUPPLY_STEP:
        values[f"fit_{key}"] = params[key]
    for name, value in (details or {}).items():
        values[f"fit_{name}"] = value
    return values


def placeholders(params):
    """Names of values that are not finite numbers."""
    return [name for name, value in figures(params).items()
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)]


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "temp": float(os.environ["SIGNOFF_TEMP"])}
    params = measure(run_dir, corner)
    record = json.loads((run_dir / "fit_details.json").read_text())
    for name, value in figures(params, record["details"]).items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    costs = record["cpu_s"]
    for part, seconds in costs.items():
        print(f"cost_{part}_s = {seconds:.1f}")
    print(f"cost_total_s = {sum(costs.values()):.1f}")
    missing = placeholders(params)
    if missing:
        print(f"fit: not measured: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
