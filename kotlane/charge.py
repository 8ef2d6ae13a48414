import math

import numpy as np

from kotlane.measure import MeasureError

NEAR_PS = 5.5             # half width of the near fit, the 5 ps points with room for the zero's move
CHORD_PS = (15.0, 45.0)   # distance from the zero of the chord's points (20 to 40 ps programmed)


def _curve(errors, charges):
    e = np.asarray(errors, dtype=float)
    q = np.asarray(charges, dtype=float)
    if e.ndim != 1 or e.shape != q.shape:
        raise MeasureError(f"{e.size} errors and {q.size} charges do not pair up")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        raise MeasureError("an error or a charge is not finite")
    return e, q


def near_line(errors, charges, centre, half=NEAR_PS * 1e-12):
    """Slope in A and zero in s of the line through the points within half of centre."""
    e, q = _curve(errors, charges)
    near = np.abs(e - centre) <= half
    if np.count_nonzero(near) < 4 or np.ptp(e[near]) <= 0:
        raise MeasureError(f"{np.count_nonzero(near)} points lie within {half * 1e12:g} ps of "
                           f"{centre * 1e12:.2f} ps, too few for the slope at the zero")
    slope, intercept = np.polyfit(e[near], q[near], 1)
    if not slope > 0:
        raise MeasureError(f"the charge falls as the error rises ({slope:g} A), so up and down are swapped")
    return float(slope), float(-intercept / slope)


def side_chord(errors, charges, zero, side, span=CHORD_PS):
    """Charge per second of error, and the chord line's charge at the zero, over the points
    span (ps) from the zero on one side ('up' above it, 'dn' below). The dn side is taken as
    the charge drawn, so both sides give a positive slope."""
    e, q = _curve(errors, charges)
    if side not in ("up", "dn"):
        raise MeasureError(f"side must be 'up' or 'dn', got {side!r}")
    sign = 1.0 if side == "up" else -1.0
    distance = sign * (e - zero)
    chosen = (distance >= span[0] * 1e-12) & (distance <= span[1] * 1e-12)
    if np.count_nonzero(chosen) < 2 or np.ptp(distance[chosen]) <= 0:
        raise MeasureError(f"{np.count_nonzero(chosen)} points lie {span[0]:g} to {span[1]:g} ps "
                           f"{'above' if side == 'up' else 'below'} the zero, too few for the chord")
    slope, intercept = np.polyfit(distance[chosen], sign * q[chosen], 1)
    if not slope > 0:
        raise MeasureError(f"the {side} side's charge does not grow with the error ({slope:g} A)")
    return float(slope), float(intercept)


def reach(near, chord, intercept, limit=20e-12):
    """Error beyond the zero over which the near slope holds before the chord takes over:
    the width that carries the chord line's charge at the zero, within 0 and limit."""
    if abs(near - chord) <= 0.01 * chord:
        return 0.0
    width = intercept / (near - chord)
    return float(min(max(width, 0.0), limit))


def curve_figures(errors, charges, centre):
    """Zero, near slope and each side's chord, with the linearity of each side."""
    near, zero = near_line(errors, charges, centre)
    figures = {"zero": zero, "near": near}
    for side in ("up", "dn"):
        chord, intercept = side_chord(errors, charges, zero, side)
        figures[f"chord_{side}"] = chord
        figures[f"linearity_{side}"] = near / chord
        figures[f"reach_{side}"] = reach(near, chord, intercept)
    return figures


def worst_ratio(ratios):
    """The ratio furthest from 1, as a factor either way."""
    values = [float(value) for value in ratios]
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"ratios must be positive numbers, got {ratios!r}")
    return max(values, key=lambda value: abs(math.log(value)))


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    numbers = [float(value) for value in values]
    if not numbers or not all(math.isfinite(value) for value in numbers):
        raise MeasureError(f"values must be numbers, got {values!r}")
    return max(numbers, key=abs)
