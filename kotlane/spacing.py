import numpy as np

from kotlane import measure
from kotlane.measure import TAPS, MeasureError

TAP_NETS = [f"tap{k}" for k in range(1, TAPS + 1)]
NETS = ["n0", "n8"] + TAP_NETS


class NotBracketed(MeasureError):
    pass


# EDGES OF ONE RUN

def _read_wave(path, stop):
    wave = measure.read_wrdata(path)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: run ends at {wave['time'][-1]:g} s, before its stop time {stop:g} s")
    return wave


def _edges(wave, path, vdd):
    edges = {}
    for net in NETS:
        column = f"v({net})"
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
        try:
            edges[net] = measure.crossings(wave["time"], wave[column], vdd / 2, "rise")
        except MeasureError as error:
            raise MeasureError(f"{path}: {net}: {error}") from None
    return edges


def read_edges(path, vdd, stop):
    """Rising edges at vdd/2 of n0, n8 and the taps in a wrdata file that must reach stop."""
    return _edges(_read_wave(path, stop), path, vdd)


def read_run(path, vdd, stop):
    """Edges as read_edges, and the time and v(vc) columns of the run."""
    wave = _read_wave(path, stop)
    if "v(vc)" not in wave:
        raise MeasureError(f"{path}: no column v(vc)")
    return _edges(wave, path, vdd), (np.asarray(wave["time"]), np.asarray(wave["v(vc)"]))


def control_in(control, start, end, tolerance=1e-6):
    """vc through a window of the run, which must hold one value there."""
    time, vc = control
    inside = vc[(time >= start) & (time <= end)]
    if inside.size == 0:
        raise MeasureError(f"no samples of vc from {start:g} to {end:g} s")
    if not np.all(np.isfinite(inside)):
        raise MeasureError(f"vc is NaN or infinite from {start:g} to {end:g} s")
    if inside.max() - inside.min() > tolerance:
        raise MeasureError(
            f"vc moves from {inside.min():.6f} to {inside.max():.6f} V between {start:g} and {end:g} s"
        )
    return float(np.mean(inside))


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


def to_period(points, period, near):
    """Control voltage, tap spacings and delay slope where the line delay is one period.

    points holds (vc, delay, spacings) of each run. The two runs nearest the period are
    interpolated linearly, or extrapolated when the nearer one is within near times the
    period.
    """
    vc, delay, spacing = _sorted_points(points)
    nearest = np.sort(np.argsort(np.abs(delay - period), kind="stable")[:2])
    low, high = int(nearest[0]), int(nearest[1])
    bracketed = delay[low] >= period >= delay[high]
    if not bracketed and np.min(np.abs(delay[[low, high]] - period)) > near * period:
        raise NotBracketed(
            f"line delays {delay.min():g} to {delay.max():g} s neither bracket the period {period:g} s "
            f"nor come within {near * 100:g} % of it"
        )
    share = (delay[low] - period) / (delay[low] - delay[high])
    slope = (delay[high] - delay[low]) / (vc[high] - vc[low])
    return (float(vc[low] + share * (vc[high] - vc[low])),
            spacing[low] + share * (spacing[high] - spacing[low]),
            float(slope))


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
