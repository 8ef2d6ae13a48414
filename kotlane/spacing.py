import math
import re
from pathlib import Path

import numpy as np

from kotlane import measure
from kotlane.measure import TAPS, MeasureError

TAP_NETS = [f"tap{k}" for k in range(1, TAPS + 1)]
NETS = ["n0", "n8"] + TAP_NETS


class NotBracketed(MeasureError):
    pass


# EDGES OF ONE RUN

def read_edges(path, vdd, stop):
    """Rising edges at vdd/2 of n0, n8 and the taps in a wrdata file that must reach stop."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: run ends at {t[-1]:g} s, before its stop time {stop:g} s")
    edges = {}
    for net in NETS:
        column = f"v({net})"
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
        try:
            edges[net] = measure.crossings(t, wave[column], vdd / 2, "rise")
        except MeasureError as error:
            raise MeasureError(f"{path}: {net}: {error}") from None
    return edges


# Start of the one-period window that holds a net's edge, after the n0 edge that made
# it, as a share of the period. Each window is centred on the nominal delay (T to n8,
# and k/8 of T to tap k plus about T/8 for its buffer), so an edge that is still in the
# line when a run starts from saved node voltages falls outside it.
WINDOW = {"n8": 0.5, **{net: (k + 1) / TAPS - 0.5 for k, net in enumerate(TAP_NETS, 1)}}


def _edge_in_window(edges, net, start, period):
    times = np.asarray(edges[net], dtype=float)
    inside = times[(times > start) & (times <= start + period)]
    if inside.size != 1:
        raise MeasureError(
            f"{net} has {inside.size} rising edges from {start:g} to {start + period:g} s, expected one"
        )
    return float(inside[0])


def _n0_edge(edges, index, nets):
    if index < 0:
        raise MeasureError(f"edge index must not be negative, got {index}")
    for net in nets:
        if net not in edges:
            raise MeasureError(f"no edges of {net}")
    if len(edges["n0"]) < index + 1:
        raise MeasureError(f"n0 has {len(edges['n0'])} rising edges, edge {index} needs {index + 1}")
    return float(edges["n0"][index])


def line_delay(edges, index, period):
    """Line delay of rising edge number index of n0 (from 0)."""
    start = _n0_edge(edges, index, ("n0", "n8"))
    return _edge_in_window(edges, "n8", start + WINDOW["n8"] * period, period) - start


def line_point(edges, index, period):
    """Line delay and the eight adjacent tap spacings of rising edge number index of n0.

    Each tap's edge is the one in its window after the n0 edge. The wrap spacing runs
    from tap8 to the tap1 edge one period later.
    """
    start = _n0_edge(edges, index, NETS)
    delay = line_delay(edges, index, period)
    times = [_edge_in_window(edges, net, start + WINDOW[net] * period, period) for net in TAP_NETS]
    times.append(_edge_in_window(edges, "tap1", start + (1 + WINDOW["tap1"]) * period, period))
    spacing = np.diff(times)
    if np.any(spacing <= 0):
        k = int(np.argmax(spacing <= 0))
        raise MeasureError(
            f"tap{k + 1} to tap{(k + 1) % TAPS + 1}: edge {index} is out of order (spacing {spacing[k]:g} s)"
        )
    return delay, spacing


def delay_step(edges, index, period):
    """Change of the line delay from rising edge index - 1 to edge index."""
    if index < 1:
        raise MeasureError(f"edge {index} has no edge before it")
    return line_delay(edges, index, period) - line_delay(edges, index - 1, period)


# SAVED NODE VOLTAGES

def read_state(path, time):
    """Node voltages of a wrnodev file, which must be recorded at time."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    recorded = None
    voltages = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        stamp = re.match(r"\*\s*Recorded at simulation time:\s*(\S+)\s*$", line)
        if stamp:
            recorded = _number(stamp.group(1), path, number)
            continue
        if line.startswith("*"):
            continue
        node = re.match(r"\.ic v\((\S+)\) = (\S+)\s*$", line)
        if not node:
            raise MeasureError(f"{path}: line {number} is not a node voltage: {line.strip()}")
        if node.group(1) in voltages:
            raise MeasureError(f"{path}: node {node.group(1)} repeats at line {number}")
        voltages[node.group(1)] = _number(node.group(2), path, number)
    if recorded is None:
        raise MeasureError(f"{path}: no recording time")
    # wrnodev prints six digits.
    if abs(recorded - time) > 1e-5 * time:
        raise MeasureError(f"{path}: recorded at {recorded:g} s, not at {time:g} s")
    if not voltages:
        raise MeasureError(f"{path}: no node voltages")
    return voltages


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: line {number} has a non-numeric value {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {number} holds a NaN or infinite value")
    return value


# ONE PERIOD OF LINE DELAY

def _sorted_points(points):
    if len(points) < 2:
        raise MeasureError(f"at least two runs are needed, got {len(points)}")
    rows = sorted((float(vc), float(delay), np.asarray(spacing, dtype=float)) for vc, delay, spacing in points)
    vc = np.array([row[0] for row in rows])
    delay = np.array([row[1] for row in rows])
    if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(delay))):
        raise MeasureError("a run holds a NaN or infinite control voltage or delay")
    if np.any(np.diff(vc) <= 0):
        raise MeasureError(f"control voltages repeat: {vc.tolist()}")
    if np.any(np.diff(delay) >= 0):
        raise MeasureError(f"line delay does not fall as vc rises: {delay.tolist()} s at {vc.tolist()} V")
    for row in rows:
        if row[2].shape != (TAPS,) or not np.all(np.isfinite(row[2])):
            raise MeasureError(f"run at vc {row[0]:g} V does not hold {TAPS} finite spacings")
    return vc, delay, np.array([row[2] for row in rows])


def at_period(points, period):
    """Control voltage and tap spacings where the line delay is one period.

    points holds (vc, delay, spacings) of each run. The two runs that bracket the
    period are interpolated linearly.
    """
    vc, delay, spacing = _sorted_points(points)
    above = np.flatnonzero((delay[:-1] >= period) & (delay[1:] <= period))
    if above.size == 0:
        raise NotBracketed(
            f"line delays {delay.min():g} to {delay.max():g} s do not bracket the period {period:g} s"
        )
    k = int(above[0])
    share = (delay[k] - period) / (delay[k] - delay[k + 1])
    return float(vc[k] + share * (vc[k + 1] - vc[k])), spacing[k] + share * (spacing[k + 1] - spacing[k])


def next_control(points, period, least_step, reach=1.5):
    """Control voltage for one more run, past the period on the far side of the runs.

    The line is extrapolated from the two runs nearest the period, and the step from
    the nearer one is stretched by reach and is at least least_step.
    """
    vc, delay, _ = _sorted_points(points)
    if delay[-1] > period:
        near, far = -1, -2
    elif delay[0] < period:
        near, far = 0, 1
    else:
        raise MeasureError("the runs already bracket the period")
    slope = (delay[near] - delay[far]) / (vc[near] - vc[far])
    step = (period - delay[near]) / slope
    step = math.copysign(max(abs(step) * reach, least_step), step)
    return float(vc[near] + step)


# FIGURES

def spacing_errors_pct(spacing, period):
    spacing = np.asarray(spacing, dtype=float)
    if spacing.shape != (TAPS,):
        raise MeasureError(f"expected {TAPS} spacings, got shape {spacing.shape}")
    if not np.all(np.isfinite(spacing)):
        raise MeasureError("a spacing is NaN or infinite")
    nominal = period / TAPS
    return (spacing - nominal) / nominal * 100


def figures(spacing, period):
    errors = spacing_errors_pct(spacing, period)
    return {
        "error_pct": float(np.max(np.abs(errors))),
        "sigma_pct": float(np.sqrt(np.mean(errors ** 2))),
        "worst_pair": int(np.argmax(np.abs(errors))) + 1,
    }
