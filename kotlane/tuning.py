import math
from pathlib import Path

import numpy as np

BANDS = 4
MIN_POINTS = 6


class TuningError(ValueError):
    pass


# TABLE FILE

def read_table(path):
    """Return {band: (vc, delay_ps)} with vc ascending, from a 'band vc delay_ps' table."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TuningError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TuningError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise TuningError(f"{path}: file is empty")
    header_line, names = lines[0]
    if names != ["band", "vc", "delay_ps"]:
        raise TuningError(f"{path}: line {header_line} is not the header 'band vc delay_ps'")

    points = {}
    for number, fields in lines[1:]:
        if len(fields) != 3:
            raise TuningError(f"{path}: line {number} has {len(fields)} fields, not 3")
        try:
            band = int(fields[0])
            vc = float(fields[1])
            delay = float(fields[2])
        except ValueError:
            raise TuningError(f"{path}: line {number} is not a measured point: {' '.join(fields)}") from None
        if band not in range(BANDS):
            raise TuningError(f"{path}: line {number} names band {band}")
        if not (math.isfinite(vc) and math.isfinite(delay)) or delay <= 0:
            raise TuningError(f"{path}: line {number} holds an invalid value")
        points.setdefault(band, []).append((vc, delay))
    return table_from_points(points, str(path))


def table_from_points(points, name="table"):
    table = {}
    for band in range(BANDS):
        rows = sorted(points.get(band, []))
        if len(rows) < MIN_POINTS:
            raise TuningError(f"{name}: band {band} has {len(rows)} points, at least {MIN_POINTS} needed")
        vc = np.array([row[0] for row in rows])
        delay = np.array([row[1] for row in rows])
        if np.any(np.diff(vc) <= 0):
            raise TuningError(f"{name}: band {band} repeats a control voltage")
        table[band] = (vc, delay)
    grid = table[0][0]
    for band in range(1, BANDS):
        vc = table[band][0]
        if len(vc) != len(grid) or not np.allclose(vc, grid):
            raise TuningError(f"{name}: band {band} has {len(vc)} points, not the {len(grid)} of band 0")
    return table


# RANGES AND OVERLAP

def band_ranges(table):
    return {band: (float(delay.min()), float(delay.max())) for band, (vc, delay) in table.items()}


def overlaps_pct(table):
    """Overlap of bands b and b+1 (max of b less min of b+1) as a share of the wider range."""
    ranges = band_ranges(table)
    result = []
    for band in range(BANDS - 1):
        low, high = ranges[band], ranges[band + 1]
        wider = max(low[1] - low[0], high[1] - high[0])
        if wider <= 0:
            raise TuningError(f"band {band} or {band + 1} has no range")
        result.append(100.0 * (low[1] - high[0]) / wider)
    return result


def worst_overlap_pct(table):
    return min(overlaps_pct(table))


# RELATIVE GAIN

def relative_gain(table, delay_ps):
    """(1/D)|dD/dvc| where D = delay_ps, in the fastest band whose range holds it.

    The curve is a quadratic through the crossing segment and its nearer
    neighbour, so the slope is not biased by the segment's curvature.
    """
    ranges = band_ranges(table)
    for band in range(BANDS):
        low, high = ranges[band]
        if low <= delay_ps <= high:
            break
    else:
        raise TuningError(f"no band reaches a cell delay of {delay_ps} ps")

    vc, delay = table[band]
    if not (np.all(np.diff(delay) < 0) or np.all(np.diff(delay) > 0)):
        raise TuningError(f"band {band} delay is not monotonic in vc")
    above = (delay - delay_ps)[:-1] * (delay - delay_ps)[1:] <= 0
    k = int(np.argmax(above))
    if k == 0:
        window = [0, 1, 2]
    elif k == len(vc) - 2:
        window = [k - 1, k, k + 1]
    else:
        # neighbour on the side nearer the crossing
        fraction = (delay_ps - delay[k]) / (delay[k + 1] - delay[k])
        window = [k - 1, k, k + 1] if fraction < 0.5 else [k, k + 1, k + 2]
    fit = np.polyfit(vc[window], delay[window], 2)
    roots = np.roots(fit - np.array([0.0, 0.0, delay_ps]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and vc[k] - 1e-9 <= r.real <= vc[k + 1] + 1e-9]
    if not roots:
        raise TuningError(f"band {band}: no crossing of {delay_ps} ps between {vc[k]} and {vc[k + 1]} V")
    slope = np.polyval(np.polyder(fit), roots[0])
    return band, float(abs(slope) / delay_ps)


# FIGURES

def figures(table, lock_points=(208.0, 417.0)):
    ranges = band_ranges(table)
    vc0, delay0 = table[0]
    vc3, delay3 = table[BANDS - 1]
    result = {
        "delay_min_ps": float(delay0[np.argmax(vc0)]),
        "delay_max_ps": float(delay3[np.argmin(vc3)]),
        "overlap_pct": worst_overlap_pct(table),
    }
    for point in lock_points:
        band, gain = relative_gain(table, point)
        result[f"gain{point:.0f}_per_v"] = gain
        result[f"gain{point:.0f}_band"] = band
    for band in range(BANDS):
        result[f"band{band}_min_ps"], result[f"band{band}_max_ps"] = ranges[band]
    return result
