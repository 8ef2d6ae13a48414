from pathlib import Path

import numpy as np

from kotlane import bench, measure
from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"

FREF = 600e6              # must match the deck
EDGE = 50e-12             # reference source edges
PRESET_ERROR = 150e-12    # line delay short of T at the start
STEP = 100e-12            # phase step of the reference, edges delayed
MEASURED_CYCLES = 32
RESPONSE_CYCLES = 64
RELEASE_CYCLES = 26       # reset synchronisers and the first control cycle, about 3 x 8
SETTLE_LIMITS = (40, 130)

# CTRL fields of the logic's preset start
ENABLE, BAND_FORCE_EN, PRESET_START = 0x01, 0x04, 0x20


def ctrl_init(band):
    if band not in range(4):
        raise MeasureError(f"band must be 0 to 3, got {band!r}")
    return ENABLE | BAND_FORCE_EN | (band << 3) | PRESET_START


def preset_vc(fit, period, vdd, error=PRESET_ERROR):
    """vc at which the fitted line delay is T less the preset error."""
    vc = fit.lock_vc(period - error, vdd)
    if vc is None or not 0.3 < vc < vdd - 0.1:
        raise MeasureError(f"the band cannot give a line delay of {(period - error) * 1e12:.1f} ps")
    return vc


def settle_count(model_cycles):
    """Transistor cycles of settling from the model's own settling from the same preset.

    The margin is small because every cycle costs about 5 CPU-seconds; the bench's own
    settling check on the measured cycles catches a transistor loop that is slower.
    """
    return int(np.clip(np.ceil(model_cycles) + 4, *SETTLE_LIMITS))


# DECK

def step_cycle(settle):
    return RELEASE_CYCLES + settle + MEASURED_CYCLES


def reference_edges(vdd, cycles, step_at, period=1.0 / FREF, step=STEP):
    """PWL points of the reference, rising edge k at k*T, delayed by step from edge step_at on."""
    if not 0 < step_at < cycles:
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


def write_deck(run_dir, library, vpreset, settle, vdd):
    """Transistor deck with the logic's library, the preset vc and the reference with its step."""
    cycles = step_cycle(settle) + RESPONSE_CYCLES + 3
    text = DECK.read_text()
    for marker, value in (("REFERENCE_EDGES", reference_edges(vdd, cycles, step_cycle(settle))),
                          ('"./kotlane_ctrl_cosim.so"', f'"{Path(library).resolve()}"')):
        if text.count(marker) != 1:
            raise MeasureError(f"{DECK.name}: no single {marker}")
        text = text.replace(marker, value)
    text = bench.set_params(text, {"vpreset": f"{vpreset:.4f}", "ncycles": cycles}, DECK.name)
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


def around_step(n0, n8, step_at, before=MEASURED_CYCLES, after=RESPONSE_CYCLES, period=1.0 / FREF):
    """Line delay errors for 'before' cycles ahead of the step at n0 index step_at and 'after' from it."""
    launched, errors = line_errors(n0, n8, period)
    first = np.flatnonzero(launched >= step_at)
    if first.size == 0 or first[0] < before or first[0] + after > errors.size:
        raise MeasureError(f"{errors.size} line cycles do not hold {before} before and {after} after the step")
    return errors[first[0] - before:first[0] + after]


def agreement_pct(transistor, model, before=MEASURED_CYCLES, step=STEP):
    """Largest difference of the two step responses, each from its own level before the step,
    from the second cycle after the step on, as a share of the step."""
    a = measure._vector(transistor, "transistor errors")
    b = measure._vector(model, "model errors")
    if a.size != b.size or a.size < before + 3:
        raise MeasureError(f"step responses of {a.size} and {b.size} cycles cannot be compared")
    a = a[before + 1:] - a[:before].mean()
    b = b[before + 1:] - b[:before].mean()
    return float(np.max(np.abs(a - b)) / step * 100)


def evaluate(run_dir, vdd, settle, period=1.0 / FREF):
    """Loop figures over the cycles before the step, and the step response after it."""
    wave = measure.read_wrdata(Path(run_dir) / "loop.txt")
    t = wave["time"]
    half = vdd / 2

    # EDGES AND ERRORS
    n0 = measure.crossings(t, wave["v(xdut.n0)"], half, "rise")
    n8 = measure.crossings(t, wave["v(xdut.n8)"], half, "rise")
    times, errors = measure.cycle_errors(n0, n8)
    release = measure.crossings(t, wave["v(xdut.pd_en)"], half, "rise")[0]
    step_edge = step_index(n0, period, after=(step_cycle(settle) - 8) * period)
    step_at = n0[step_edge]
    # The feedback edge just before the step meets the first delayed reference edge.
    keep = (times > release) & (times < step_at - period / 2)
    times, errors = times[keep], errors[keep]
    if errors.size < 2 * MEASURED_CYCLES:
        raise MeasureError(f"only {errors.size} cycles between release and the step")

    # MEASURED CYCLES BEFORE THE STEP
    window = slice(errors.size - MEASURED_CYCLES, errors.size)
    measured = errors[window]
    t0, t1 = times[window][0], times[window][-1]
    inside = (t >= t0) & (t <= t1)
    flags_low = all(np.all(wave[name][inside] < half) for name in ("v(vc_low)", "v(vc_high)"))
    # The logic counts L control cycles in the window before it asserts lock, so its flag
    # is read at the step and at the end of the run, after the step response.
    lock_flag = bool(np.interp(t1, t, wave["v(lock)"]) > half and wave["v(lock)"][-1] > half)
    settled = measure.is_locked(errors)
    power = measure.mean_power(t, np.full_like(t, vdd), -wave["i(vdd)"], t0, t0 + (MEASURED_CYCLES - 1) * period)

    # FIRST DETECTOR EVENT AFTER RELEASE
    up_first = first_after(t, wave["v(xdut.up)"], half, release)
    dn_first = first_after(t, wave["v(xdut.dn)"], half, release)

    # TAP SPACING WITHOUT MISMATCH
    taps = [measure.crossings(t, wave[f"v(tap{k})"], half, "rise") for k in range(1, 9)]
    taps = [edges[(edges >= t0) & (edges <= t0 + (MEASURED_CYCLES - 1) * period)] for edges in taps]
    spacing = measure.spacing_error_pct(taps, period)

    vc = np.interp(times, t, wave["v(xdut.vc)"])
    np.savetxt(Path(run_dir) / "lock.csv", np.column_stack([np.arange(len(errors)), times, errors, vc]),
               header="cycle time_s error_s vc_v", fmt="%.6e")

    figures = {
        "locked": int(settled and flags_low and lock_flag),
        "lock_flag": int(lock_flag),
        "window_ok": int(flags_low),
        "settle_cycles": settle,
        "spe_ps": measure.static_phase_error(measured) * 1e12,
        "dj_ps": measure.peak_to_peak(measured) * 1e12,
        "power_mw": power * 1e3,
        "first_event_dn": int(dn_first < up_first),
        "vc_lock_v": float(np.mean(vc[window])),
        "spacing_nominal_pct": spacing,
    }
    return figures, around_step(n0, n8, step_edge, period=period)
