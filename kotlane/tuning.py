import math
from pathlib import Path

import numpy as np

from kotlane import bench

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


# INNER WINDOW

TRIPS = ("low", "in_low", "in_high_release", "high_release")    # ascending in vc
TRIP_MATCH = 1e-4         # largest difference between a trip and its table point, V


def read_window(path):
    """Return {trip: vc} from a 'trip vc' file with each of TRIPS once, in ascending vc."""
    path = Path(path)
    window = {}
    for number, fields in _records(path, ["trip", "vc"]):
        if len(fields) != 2:
            raise TuningError(f"{path}: line {number} has {len(fields)} fields, not 2")
        name = fields[0]
        if name not in TRIPS:
            raise TuningError(f"{path}: line {number} names no trip: {' '.join(fields)}")
        if name in window:
            raise TuningError(f"{path}: line {number} repeats trip {name}")
        try:
            vc = float(fields[1])
        except ValueError:
            raise TuningError(f"{path}: line {number} is not a trip voltage: {' '.join(fields)}") from None
        if not math.isfinite(vc):
            raise TuningError(f"{path}: line {number} holds an invalid value")
        window[name] = vc
    return check_window(window, str(path))


def check_window(window, name="window"):
    missing = [trip for trip in TRIPS if trip not in window]
    if missing:
        raise TuningError(f"{name}: no {', '.join(missing)} trip")
    levels = [window[trip] for trip in TRIPS]
    if any(high <= low for low, high in zip(levels, levels[1:])):
        order = " < ".join(TRIPS)
        raise TuningError(f"{name}: trips are not in the order {order}")
    return dict(window)


# LINE DECK
# The deck's parameters of each trip, for a window measured on the monitor alone
DECK_WINDOW = {"low_trip": "low", "in_low_trip": "in_low", "in_high_release": "in_high_release",
               "high_release": "high_release"}
LINE_DECK = Path(__file__).resolve().parent.parent / "benches" / "line.sp"
LINE_INCLUDES = 6         # block includes of the line deck
POINTS = ".param points=2\n"   # the deck's default, two points a band


def deck_window(trips):
    """The line deck's window parameters from the monitor's trips, which must be in order."""
    window = {}
    for trip in TRIPS:
        value = trips.get(trip)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TuningError(f"monitor trip {trip}: {value!r}")
        window[trip] = float(value)
    check_window(window, "monitor trips")
    return {param: f"{window[trip]:.6f}" for param, trip in DECK_WINDOW.items()}


def line_deck_text(trips, points=None):
    """The line deck with the monitor's window and, when given, the points a band."""
    text = bench.set_params(LINE_DECK.read_text(), deck_window(trips), LINE_DECK.name)
    if points is not None:
        if text.count(POINTS) != 1:
            raise TuningError(f"{LINE_DECK.name}: no single '{POINTS.strip()}'")
        text = text.replace(POINTS, f".param points={points}\n")
    return text


def delay_at(table, band, vc):
    """Delay of band at a control voltage that the table holds as a measured point."""
    points, delays = table[band]
    index = int(np.argmin(np.abs(points - vc)))
    if abs(points[index] - vc) > TRIP_MATCH:
        raise TuningError(f"band {band} has no point at {vc:g} V")
    return float(delays[index])


def inner_ranges(table, window):
    """{band: (delay at the inner high release, delay at the inner low trip)}."""
    window = check_window(window)
    result = {}
    for band in range(BANDS):
        fast = delay_at(table, band, window["in_high_release"])
        slow = delay_at(table, band, window["in_low"])
        if not fast < slow:
            raise TuningError(f"band {band} is not slower at the inner low trip ({fast:g} against {slow:g} ps)")
        result[band] = (fast, slow)
    return result


def inner_overlaps_pct(table, window):
    """Overlap of bands b and b+1 between the inner trips, as a share of the wider inner range."""
    ranges = inner_ranges(table, window)
    result = []
    for band in range(BANDS - 1):
        faster, slower = ranges[band], ranges[band + 1]
        wider = max(faster[1] - faster[0], slower[1] - slower[0])
        result.append(100.0 * (faster[1] - slower[0]) / wider)
    return result


def inner_figures(table, window):
    overlaps = inner_overlaps_pct(table, window)
    result = {"inner_overlap_pct": min(overlaps)}
    for band, value in enumerate(overlaps):
        result[f"inner_overlap{band}{band + 1}_pct"] = value
    for band, (fast, slow) in inner_ranges(table, window).items():
        result[f"band{band}_inner_min_ps"], result[f"band{band}_inner_max_ps"] = fast, slow
    return result


# EXTRACTED AGAINST SCHEMATIC

WINDOW_MATCH = 5e-3       # largest difference of a window end between two runs, V


def slowdown_pct(extracted, schematic):
    """Extracted delay over schematic delay, less one, at each band's window ends.

    Returns {(band, "fast" or "slow"): percent}. Both tables must come from the same
    monitor window, so their ends agree to a few millivolts.
    """
    result = {}
    for band in range(BANDS):
        for end, pick in (("fast", np.argmax), ("slow", np.argmin)):
            vc_x, delay_x = extracted[band]
            vc_s, delay_s = schematic[band]
            index_x, index_s = pick(vc_x), pick(vc_s)
            if abs(vc_x[index_x] - vc_s[index_s]) > WINDOW_MATCH:
                raise TuningError(f"band {band} {end} end at {vc_x[index_x]:g} V against {vc_s[index_s]:g} V")
            result[(band, end)] = 100.0 * (delay_x[index_x] / delay_s[index_s] - 1.0)
    return result
