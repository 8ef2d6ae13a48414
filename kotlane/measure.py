import math
from pathlib import Path

import numpy as np

TAPS = 8


class MeasureError(ValueError):
    pass


def _vector(values, name):
    x = np.asarray(values, dtype=float)
    if x.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return x


def _increasing(x, name):
    steps = np.diff(x)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{name} is not strictly increasing at index {k} ({x[k - 1]!r} then {x[k]!r})"
        )


# WAVEFORM FILES

def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header_line, names = lines[0]
    if all(_is_number(name) for name in names):
        raise MeasureError(
            f"{path}: line {header_line} holds numbers, not column names (wrdata needs wr_vecnames)"
        )
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header {names}")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header but no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(
                f"{path}: line {number} has a non-numeric field: {' '.join(fields)}"
            ) from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(row)

    table = np.array(rows)
    scale = table[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        number = lines[k + 2][0]
        raise MeasureError(
            f"{path}: {names[0]} is not strictly increasing at line {number} "
            f"({scale[k]!r} then {scale[k + 1]!r})"
        )
    return {name: table[:, j].copy() for j, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# EDGES

def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}, expected 'rise' or 'fall'")
    t = _vector(t, "time")
    v = _vector(v, "signal")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} samples, signal has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"at least two samples are needed, got {len(t)}")
    _increasing(t, "time")

    # A sample that lands on the level ends the crossing, so it is counted once.
    before, after = v[:-1], v[1:]
    if edge == "rise":
        k = np.flatnonzero((before < level) & (after >= level))
    else:
        k = np.flatnonzero((before > level) & (after <= level))
    if k.size == 0:
        raise MeasureError(
            f"no {edge} crossing of {level:g} found (signal spans {v.min():g} to {v.max():g} "
            f"from {t[0]:g} s to {t[-1]:g} s)"
        )

    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def transition_time(t, v, vdd, edge="rise", last=3):
    """Mean 20 to 80 % time of the last edges of one direction, each from its 20 % crossing
    to the next 80 % crossing (the reverse for a falling edge)."""
    if last < 1:
        raise MeasureError(f"at least one edge is needed, got {last}")
    low = crossings(t, v, 0.2 * vdd, edge)
    high = crossings(t, v, 0.8 * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    times = []
    for start in first:
        later = second[second > start]
        if later.size:
            times.append(later[0] - start)
    if len(times) < last:
        raise MeasureError(f"{len(times)} whole {edge} edges, {last} needed")
    return float(np.mean(times[-last:]))


# LOOP ERROR

def cycle_errors(ref_edges, fb_edges):
    """Feedback edge minus nearest reference edge, positive when feedback is late."""
    ref = _vector(ref_edges, "reference edges")
    fb = _vector(fb_edges, "feedback edges")
    if ref.size < 2:
        raise MeasureError(f"at least two reference edges are needed, got {ref.size}")
    _increasing(ref, "reference edges")
    _increasing(fb, "feedback edges")

    fb = fb[(fb >= ref[0]) & (fb <= ref[-1])]
    if fb.size == 0:
        raise MeasureError(
            f"no feedback edge lies between the first and last reference edges "
            f"({ref[0]:g} s to {ref[-1]:g} s)"
        )

    after = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    late = fb - ref[after - 1]
    early = fb - ref[after]
    errors = np.where(np.abs(late) <= np.abs(early), late, early)
    return fb, errors


def settle_index(errors, window=16, tol=1e-12, limit=None):
    e = _vector(errors, "errors")
    if window < 1:
        raise MeasureError(f"window must be at least 1, got {window}")
    if e.size < 2 * window:
        raise MeasureError(f"{e.size} errors are fewer than two windows of {window}")

    means = np.lib.stride_tricks.sliding_window_view(e, window).mean(axis=1)
    drift = np.abs(means[window:] - means[:-window])
    last = e.size if limit is None else min(e.size, limit)
    settled = np.flatnonzero(drift[: max(last - 2 * window + 1, 0)] < tol)
    if settled.size == 0:
        raise MeasureError(
            f"not settled within {last} cycles: window means of {window} never moved by less than {tol:g}"
        )
    return int(settled[0]) + 2 * window


def is_locked(errors, window=16, error_tol=30e-12, drift_tol=1e-12):
    e = _vector(errors, "errors")
    if window < 1:
        raise MeasureError(f"window must be at least 1, got {window}")
    if e.size < 2 * window:
        raise MeasureError(f"{e.size} errors are fewer than two windows of {window}")

    recent = e[-window:].mean()
    previous = e[-2 * window : -window].mean()
    return bool(abs(recent) <= error_tol and abs(recent - previous) < drift_tol)


def static_phase_error(errors):
    e = _vector(errors, "errors")
    if e.size == 0:
        raise MeasureError("no errors to average")
    return float(abs(e.mean()))


def peak_to_peak(x):
    x = _vector(x, "values")
    if x.size == 0:
        raise MeasureError("no values for a peak-to-peak")
    return float(x.max() - x.min())


# POWER

def mean_power(t, v, i, t0, t1):
    """Average of v*i over [t0, t1], with i positive into the circuit.

    ngspice reports the current of a supply source as negative while it
    delivers power, so the caller passes its negative. A negative mean is
    refused because it points to that sign slip, which a maximum-power limit
    would otherwise pass.
    """
    t = _vector(t, "time")
    v = _vector(v, "voltage")
    i = _vector(i, "current")
    if not len(t) == len(v) == len(i):
        raise MeasureError(f"time, voltage and current lengths differ: {len(t)}, {len(v)}, {len(i)}")
    if len(t) < 2:
        raise MeasureError(f"at least two samples are needed, got {len(t)}")
    _increasing(t, "time")
    if not t0 < t1:
        raise MeasureError(f"empty window: t0 {t0:g} s is not before t1 {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(
            f"window {t0:g} to {t1:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)"
        )

    p = v * i
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    power = float(np.sum((pw[1:] + pw[:-1]) * np.diff(tw)) / 2 / (t1 - t0))
    if power < 0:
        raise MeasureError(
            f"mean power {power:g} W is negative; the current must be positive into the circuit"
        )
    return power


# TAP SPACING

def spacings(edge_lists, period):
    """Adjacent spacings tap1 to tap2 ... tap8 to the next tap1, in pair order."""
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period!r}")
    if len(edge_lists) != TAPS:
        raise MeasureError(f"expected edges of {TAPS} taps, got {len(edge_lists)}")
    taps = []
    for k, edges in enumerate(edge_lists, 1):
        edges = _vector(edges, f"tap{k} edges")
        if edges.size == 0:
            raise MeasureError(f"tap{k} has no edge")
        _increasing(edges, f"tap{k} edges")
        taps.append(edges)

    found = []
    for k in range(TAPS):
        early, late = taps[k], taps[(k + 1) % TAPS]
        before = np.searchsorted(early, late, side="left") - 1
        have = before >= 0
        spacing = late[have] - early[before[have]]

        # A spacing of a period or more means the earlier tap missed an edge.
        if np.any(spacing >= period):
            raise MeasureError(
                f"tap{k + 1} to tap{(k + 1) % TAPS + 1}: spacing {spacing.max():g} s "
                f"is not below the period {period:g} s, an edge is missing"
            )
        found.append(spacing)

    result = np.concatenate(found)
    if result.size == 0:
        raise MeasureError("no tap edge follows an edge of the tap before it")
    return result


def spacing_error_pct(edge_lists, period):
    nominal = period / TAPS
    return float(np.max(np.abs(spacings(edge_lists, period) - nominal)) / nominal * 100)
