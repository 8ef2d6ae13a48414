import math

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


def line_point(edges, index):
    """Line delay and the eight adjacent tap spacings of rising edge number index (from 0).

    Every net starts low, so the k-th rising edge of each net comes from the k-th
    reference edge. The wrap spacing runs from tap8 to tap1 of the next edge.
    """
    if index < 0:
        raise MeasureError(f"edge index must not be negative, got {index}")
    for net in NETS:
        if net not in edges:
            raise MeasureError(f"no edges of {net}")
        need = index + 2 if net == "tap1" else index + 1
        if len(edges[net]) < need:
            raise MeasureError(f"{net} has {len(edges[net])} rising edges, edge {index} needs {need}")

    delay = edges["n8"][index] - edges["n0"][index]
    times = [edges[net][index] for net in TAP_NETS] + [edges["tap1"][index + 1]]
    spacing = np.diff(times)
    if not delay > 0:
        raise MeasureError(f"n8 edge {index} is not after its n0 edge (delay {delay:g} s)")
    if np.any(spacing <= 0):
        k = int(np.argmax(spacing <= 0))
        raise MeasureError(
            f"tap{k + 1} to tap{(k + 1) % TAPS + 1}: edge {index} is out of order (spacing {spacing[k]:g} s)"
        )
    return float(delay), spacing


def delay_step(edges, index):
    """Change of the line delay from rising edge index - 1 to edge index."""
    if index < 1:
        raise MeasureError(f"edge {index} has no edge before it")
    for net in ("n0", "n8"):
        if net not in edges:
            raise MeasureError(f"no edges of {net}")
        if len(edges[net]) < index + 1:
            raise MeasureError(f"{net} has {len(edges[net])} rising edges, edge {index} needs {index + 1}")
    n0, n8 = edges["n0"], edges["n8"]
    return float((n8[index] - n0[index]) - (n8[index - 1] - n0[index - 1]))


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
