from pathlib import Path

import numpy as np

from kotlane import bench, measure
from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"

FREF = 600e6              # must match the deck
EDGE = 50e-12             # reference source edges
PRESET_ERROR = 150e-12    # line delay short of T at the start of the settling run
HOLD_ERROR = 0.0          # line delay short of T at the start of the transistor run
STEP = 100e-12            # phase step of the reference, edges delayed
RELEASE_EDGE = 6          # pd_en_a rises half a period after this reference edge
PRESET_RELEASE_EDGE = 2   # the same in the short run from the preset start
START_CYCLES = 2          # detector cycles after release left out of every figure
HOLD_CYCLES = 18          # detector cycles from release to the step
RESPONSE_CYCLES = 16      # cycles of step response compared with the model
TAIL_CYCLES = 3
RELEASE_RUN_CYCLES = 7    # the short run from the preset start, for the first detector event
SPACING_CYCLES = 8         # last cycles of the run that give the tap spacing

# CTRL fields of the logic's preset start
ENABLE, BAND_FORCE_EN, PRESET_START = 0x01, 0x04, 0x20


def ctrl_init(band):
    if band not in range(4):
        raise MeasureError(f"band must be 0 to 3, got {band!r}")
    return ENABLE | BAND_FORCE_EN | (band << 3) | PRESET_START


def preset_vc(fit, period, vdd, error=PRESET_ERROR):
    """vc at which the fitted line delay is T less the error."""
    vc = fit.lock_vc(period - error, vdd)
    if vc is None or not 0.3 < vc < vdd - 0.1:
        raise MeasureError(f"the band cannot give a line delay of {(period - error) * 1e12:.1f} ps")
    return vc


# DECK

def step_edge():
    """Index from 1 of the first reference edge that carries the step."""
    return RELEASE_EDGE + 1 + HOLD_CYCLES


def total_cycles():
    return step_edge() + RESPONSE_CYCLES + TAIL_CYCLES


def reference_edges(vdd, cycles, step_at, period=1.0 / FREF, step=STEP):
    """PWL points of the reference, rising edge k at k*T, delayed by step from edge step_at
    on, or never when step_at is None."""
    if step_at is None:
        step_at = cycles + 1
    elif not 0 < step_at < cycles:
        raise MeasureError(f"step edge {step_at} lies outside the {cycles} cycles")
    points = [(0.0, 0.0)]
    for k in range(1, cycles + 1):
        rise = k * period + (step if k >= step_at else 0.0)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
    lines, line = [], []
    for time, level in points:
        line.append(f"{time:.6e} {level:g}")
        if len(line) == 8:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "\n+ ".join(lines)


def write_deck(run_dir, band, vpreset, vdd, cycles, step_at, release_edge, period=1.0 / FREF):
    """Transistor deck started at the preset vc in the band, released after release_edge,
    with the reference stepped from edge step_at on (never when None)."""
    if band not in range(4):
        raise MeasureError(f"band must be 0 to 3, got {band!r}")
    text = DECK.read_text()
    marker = "REFERENCE_EDGES"
    if text.count(marker) != 1:
        raise MeasureError(f"{DECK.name}: no single {marker}")
    text = text.replace(marker, reference_edges(vdd, cycles, step_at, period))
    values = {"vpreset": f"{vpreset:.4f}", "band0": band & 1, "band1": band >> 1,
              "trelease": f"{(release_edge + 0.5) * period:.6e}", "ncycles": cycles}
    text = bench.set_params(text, values, DECK.name)
    return bench.write_run_deck(run_dir, "loop_run.sp", text, 2, DECK.name)


# EVALUATION

def first_after(t, v, level, start):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > start]
    if len(edges) == 0:
        raise MeasureError("no detector pulse after release")
    return edges[0]


def step_index(n0, period=1.0 / FREF, step=STEP, after=0.0):
    """Index of the first n0 edge that carries the step, from the one longer interval after
    'after' (the line's first edges out of its DC state can be uneven)."""
    n0 = np.asarray(n0, dtype=float)
    long = np.flatnonzero((np.diff(n0) > period + step / 2) & (n0[:-1] > after))
    if long.size != 1:
        raise MeasureError(f"expected one reference interval stretched by the step, found {long.size}")
    return int(long[0] + 1)


def line_errors(n0, n8, period=1.0 / FREF):
    """Line delay less T for each n8 edge, with the index of the n0 edge that launched it."""
    n0 = np.asarray(n0, dtype=float)
    n8 = np.asarray(n8, dtype=float)
    target = n8 - period
    after = np.clip(np.searchsorted(n0, target), 1, n0.size - 1)
    nearest = np.where(np.abs(n0[after - 1] - target) <= np.abs(n0[after] - target), after - 1, after)
    error = n8 - n0[nearest] - period
    keep = np.abs(error) < period / 2
    return nearest[keep], error[keep]


def charge_balance(errors, steps):
    """Error at which the pump's net charge in a cycle is zero, and the vc change per second
    of error, from a straight line through the cycles' (error, vc change) pairs."""
    e = measure._vector(errors, "errors")
    dv = measure._vector(steps, "vc steps")
    if e.size != dv.size or e.size < 4:
        raise MeasureError(f"{e.size} errors and {dv.size} vc steps cannot be fitted")
    if np.ptp(e) <= 0:
        raise MeasureError("the errors do not vary, so the pump's gain cannot be fitted")
    slope, offset = np.polyfit(e, dv, 1)
    if slope == 0:
        raise MeasureError("the vc steps do not follow the error")
    return float(-offset / slope), float(slope)


def settling_trend(errors, level):
    """Least-squares fit of level + amplitude * ratio**n to a first-order settling towards a
    known level. Returns (level, amplitude, ratio); the ratio is searched over 0.5 to 0.999
    a cycle.

    The level comes from the charge balance, because a free level is ill-conditioned over
    the few cycles of a run that settles at about 4 % a cycle.
    """
    e = measure._vector(errors, "errors")
    if e.size < 6:
        raise MeasureError(f"{e.size} cycles are too few to fit a settling")
    if not np.isfinite(level):
        raise MeasureError(f"the settling level must be a number, got {level!r}")
    n = np.arange(e.size)
    best = None
    for ratio in np.linspace(0.5, 0.999, 500):
        shape = ratio ** n
        amplitude = float(np.dot(shape, e - level) / np.dot(shape, shape))
        error = float(np.sum((level + amplitude * shape - e) ** 2))
        if best is None or error < best[0]:
            best = (error, amplitude, ratio)
    return float(level), best[1], float(best[2])


def trend_at(trend, n):
    level, amplitude, ratio = trend
    return level + amplitude * ratio ** np.asarray(n, dtype=float)


def agreement_pct(transistor, model, step=STEP):
    """Largest difference of the two step responses, from the second cycle after the step
    on, as a share of the step. Each response is the error less its run's own trend."""
    a = measure._vector(transistor, "transistor response")
    b = measure._vector(model, "model response")
    if a.size != b.size or a.size < 3:
        raise MeasureError(f"step responses of {a.size} and {b.size} cycles cannot be compared")
    return float(np.max(np.abs(a[1:] - b[1:])) / step * 100)


def evaluate(run_dir, vdd, gain, window, period=1.0 / FREF):
    """Loop figures of the run started in lock, and its step response.

    gain is the line's delay change per volt of vc in the band (negative), and window the
    sampler's narrower window in s. Returns the figures and the RESPONSE_CYCLES errors
    from the first launched by a stepped edge, each less the trend of the cycles before.
    """
    if not gain < 0:
        raise MeasureError(f"the line's gain must be negative, got {gain!r}")
    wave = measure.read_wrdata(Path(run_dir) / "loop.txt")
    t = wave["time"]
    half = vdd / 2

    # EDGES AND ERRORS
    n0 = measure.crossings(t, wave["v(xdut.n0)"], half, "rise")
    n8 = measure.crossings(t, wave["v(xdut.n8)"], half, "rise")
    release = measure.crossings(t, wave["v(xdut.pd_en)"], half, "rise")[0]
    stepped = step_index(n0, period, after=release)
    launched, errors = line_errors(n0, n8, period)
    # The detector compares each n8 edge with the next n0 edge, so the first cycle that
    # counts is the first n8 edge after release and START_CYCLES more.
    compared = n0[np.minimum(launched + 1, n0.size - 1)]
    counted = (compared > release) & (launched + 1 < n0.size)
    first = int(np.flatnonzero(counted)[0]) + START_CYCLES if counted.any() else errors.size
    before = np.flatnonzero((np.arange(errors.size) >= first) & (launched < stepped))
    after = np.flatnonzero(launched >= stepped)
    if before.size < 8:
        raise MeasureError(f"only {before.size} cycles between release and the step")
    if after.size < RESPONSE_CYCLES:
        raise MeasureError(f"only {after.size} cycles after the step, {RESPONSE_CYCLES} needed")
    after = after[:RESPONSE_CYCLES]
    if np.any(np.diff(launched[before[0]:after[-1] + 1]) != 1):
        raise MeasureError("an n8 edge is missing between release and the end of the response")
    hold = errors[before]

    # CHARGE PER CYCLE
    # vc is read half a period after each n0 edge, between the pump's pulses, so the change
    # from one reading to the next is the charge of the comparison of that n0 edge's own
    # n8 edge with the next n0 edge. The detector sees the n8 edge against that next edge,
    # which the step delays in one cycle.
    cycles = np.concatenate([before, after])
    sample = n0[launched[cycles]] + period / 2
    following = n0[launched[cycles] + 1] + period / 2
    if following[-1] > t[-1]:
        raise MeasureError("the run ends before the last vc reading")
    vc_steps = np.interp(following, t, wave["v(xdut.vc)"]) - np.interp(sample, t, wave["v(xdut.vc)"])
    seen = n0[launched[cycles]] + period + errors[cycles] - n0[launched[cycles] + 1]
    spe, pump_gain = charge_balance(seen, vc_steps)

    # TREND BEFORE THE STEP
    trend = settling_trend(hold, spe)
    response = errors[after] - trend_at(trend, np.arange(hold.size, hold.size + after.size))

    # RIPPLE
    # What is left from cycle to cycle about a cubic in the cycle count. The cubic follows
    # the loop's settling, about a hundredth of the reference, but not a ripple that
    # repeats within a control cycle of eight.
    n = np.arange(hold.size)
    residual = hold - np.polyval(np.polyfit(n, hold, 3), n)

    # HOLD
    # The step itself upsets the harmonic check for a cycle or two, so order_ok counts
    # before it.
    t0, t1 = n0[launched[before[0]]], n0[launched[after[-1]] + 1]
    inside = (t >= t0) & (t <= t1)
    flags_low = all(np.all(wave[name][inside] < half) for name in ("v(vc_low)", "v(vc_high)"))
    order = bool(np.all(wave["v(order_ok)"][(t >= t0) & (t < n0[stepped])] > half))
    count = order and bool(np.all(np.abs(errors[cycles]) < period / 4))
    sign = pump_gain * gain < 0
    held = flags_low and bool(np.all(np.abs(hold) < window))
    power = measure.mean_power(t, np.full_like(t, vdd), -wave["i(vdd)"], t0, n0[launched[before[-1]]])

    # TAP SPACING WITHOUT MISMATCH
    # Over the last cycles of the run, nearest the static point. The wrap gap carries the
    # tap8 error of those cycles.
    last = after[-SPACING_CYCLES:]
    t_first, t_end = n0[launched[last[0]]], n0[launched[last[-1]]]
    taps = [measure.crossings(t, wave[f"v(tap{k})"], half, "rise") for k in range(1, 9)]
    taps = [edges[(edges >= t_first) & (edges <= t_end)] for edges in taps]
    spacing = measure.spacing_error_pct(taps, period)

    vc_read = np.interp(sample, t, wave["v(xdut.vc)"])
    np.savetxt(Path(run_dir) / "hold.csv",
               np.column_stack([np.arange(cycles.size), n0[launched[cycles]], errors[cycles], seen, vc_read,
                                vc_steps]),
               header="cycle n0_s error_s detector_error_s vc_v vc_step_v", fmt="%.6e")

    figures = {
        "locked": int(held and count and sign),
        "held": int(held),
        "count_ok": int(count),
        "order_ok": int(order),
        "sign_ok": int(sign),
        "window_ok": int(flags_low),
        "hold_cycles": int(before.size),
        "spe_ps": abs(spe) * 1e12,
        "spe_signed_ps": spe * 1e12,
        "settle_ratio": trend[2],
        "trend_rms_ps": float(np.sqrt(np.mean((hold - trend_at(trend, np.arange(hold.size))) ** 2))) * 1e12,
        "start_error_ps": float(hold[0]) * 1e12,
        "end_error_ps": float(hold[-1]) * 1e12,
        "pump_gain_uv_per_ps": pump_gain * 1e6 * 1e-12,
        "dj_ps": measure.peak_to_peak(residual) * 1e12,
        "power_mw": power * 1e3,
        "vc_end_v": float(np.interp(t_end, t, wave["v(xdut.vc)"])),
        "spacing_nominal_pct": spacing,
        "spacing_error_ps": float(errors[last].mean()) * 1e12,
    }
    return figures, response


def evaluate_release(run_dir, vdd):
    """1 when the first detector pulse after release is a down pulse, from the short run
    that starts with the line PRESET_ERROR short of T."""
    wave = measure.read_wrdata(Path(run_dir) / "loop.txt")
    t = wave["time"]
    half = vdd / 2
    release = measure.crossings(t, wave["v(xdut.pd_en)"], half, "rise")[0]
    up_first = first_after(t, wave["v(xdut.up)"], half, release)
    dn_first = first_after(t, wave["v(xdut.dn)"], half, release)
    return int(dn_first < up_first)
