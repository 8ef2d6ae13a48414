import math
from pathlib import Path

import numpy as np

BANDS = 4
MIN_POINTS = 2


class TuningError(ValueError):
    pass


# TABLE FILE

def _records(path, header):
    """(line number, fields) of every non-blank line after the header line."""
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
    if names != header:
        raise TuningError(f"{path}: line {header_line} is not the header '{' '.join(header)}'")
    return lines[1:]


def read_table(path):
    """Return {band: (vc, delay_ps)} with vc ascending, from a 'band vc delay_ps' table."""
    path = Path(path)
    points = {}
    for number, fields in _records(path, ["band", "vc", "delay_ps"]):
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

    # every band spans the same window, whose ends are band 0's
    low, high = table[0][0][0], table[0][0][-1]
    for band in range(1, BANDS):
        vc = table[band][0]
        for end in (low, high):
            if not np.any(np.isclose(vc, end)):
                raise TuningError(f"{name}: band {band} lacks the window end at {end:g} V")
        if vc[0] < low - 1e-9 or vc[-1] > high + 1e-9:
            raise TuningError(f"{name}: band {band} runs outside the window {low:g} to {high:g} V")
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


# FIGURES

def figures(table):
    ranges = band_ranges(table)
    vc0, delay0 = table[0]
    vc3, delay3 = table[BANDS - 1]
    result = {
        "delay_min_ps": float(delay0[np.argmax(vc0)]),
        "delay_max_ps": float(delay3[np.argmin(vc3)]),
        "overlap_pct": worst_overlap_pct(table),
    }
    for band in range(BANDS):
        result[f"band{band}_min_ps"], result[f"band{band}_max_ps"] = ranges[band]
    return result


# LOCK POINTS
# The drift file holds, for each lock point, the band that holds it and six runs at one
# vc: nominal, 25 mV lower and higher, 1 % less and more supply, and 10 K colder.

CASES = ("nominal", "low", "high", "supply_low", "supply_high", "cold")
LOCK_POINTS = (208, 417)
SUPPLY_STEP = 0.01
COLD_STEP_K = 10.0
TARGET_TOLERANCE = 0.15


def read_drift(path):
    """Return {point: {"band": b, case: (vc, delay_ps)}} from a 'point band vc case delay_ps' file."""
    path = Path(path)
    drift = {}
    for number, fields in _records(path, ["point", "band", "vc", "case", "delay_ps"]):
        if len(fields) != 5:
            raise TuningError(f"{path}: line {number} has {len(fields)} fields, not 5")
        try:
            point = int(fields[0])
            band = int(fields[1])
            vc = float(fields[2])
            delay = float(fields[4])
        except ValueError:
            raise TuningError(f"{path}: line {number} is not a measured point: {' '.join(fields)}") from None
        case = fields[3]
        if point not in LOCK_POINTS or band not in range(BANDS) or case not in CASES:
            raise TuningError(f"{path}: line {number} names an unknown point, band or case")
        if not (math.isfinite(vc) and math.isfinite(delay)) or delay <= 0:
            raise TuningError(f"{path}: line {number} holds an invalid value")
        entry = drift.setdefault(point, {"band": band})
        if entry["band"] != band or case in entry:
            raise TuningError(f"{path}: line {number} repeats point {point} or changes its band")
        entry[case] = (vc, delay)

    for point in LOCK_POINTS:
        missing = [case for case in CASES if case not in drift.get(point, {})]
        if missing:
            raise TuningError(f"{path}: point {point} lacks {', '.join(missing)}")
    return drift


def drift_figures(drift):
    """Relative gain, supply sensitivity and temperature coefficient at each lock point."""
    result = {}
    for point in LOCK_POINTS:
        entry = drift[point]
        vc, nominal = entry["nominal"]
        if abs(nominal / point - 1) > TARGET_TOLERANCE:
            raise TuningError(f"point {point}: nominal run gave {nominal:.1f} ps, not near {point} ps")
        (vc_low, delay_low), (vc_high, delay_high) = entry["low"], entry["high"]
        if not vc_low < vc < vc_high:
            raise TuningError(f"point {point}: the slope runs do not straddle the nominal vc")
        if not delay_low > nominal > delay_high:
            raise TuningError(f"point {point}: delay does not fall as vc rises")
        for case in ("supply_low", "supply_high", "cold"):
            if not math.isclose(entry[case][0], vc, abs_tol=1e-6):
                raise TuningError(f"point {point}: the {case} run is not at the nominal vc")

        result[f"gain{point}_per_v"] = math.log(delay_low / delay_high) / (vc_high - vc_low)
        result[f"gain{point}_band"] = entry["band"]
        supply_change = (entry["supply_high"][1] - entry["supply_low"][1]) / nominal
        result[f"supply{point}_pct_per_pct"] = supply_change / (2 * SUPPLY_STEP)
        result[f"tc{point}_ppm_per_k"] = 1e6 * (nominal - entry["cold"][1]) / nominal / COLD_STEP_K
    return result
