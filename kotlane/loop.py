from pathlib import Path

import numpy as np

from kotlane import bench, measure
from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"

FREF = 600e6              # reference unless the bench is given another
EDGE = 50e-12             # reference source edges
PRESET_ERROR = 150e-12    # line delay short of T at the start of the settling run
HOLD_ERROR = 0.0          # line delay short of T at the start of the first transistor run
STEP = 100e-12            # phase step of the reference, edges delayed
RELEASE_EDGE = 10         # pd_en_a rises half a period after this reference edge
PRESET_RELEASE_EDGE = 2   # the same in the short run from the preset start
START_CYCLES = 2          # detector cycles after release left out of every figure
# SETTLED START
# After release the error that the loop holds drifts for some 80 cycles at tt, by 2.4 ps in
# all, as the circuit leaves its DC state (the detector and pump alone hold their zero of
# charge within 0.1 ps over 100 cycles), so the step comes 82 cycles after release. A run
# whose held cycles still drift runs again with HOLD_WINDOW more held cycles, at most
# HOLD_WINDOWS times. The limit is on the change a cycle of the tap8 error over the last
# HOLD_WINDOW held cycles, which also give the static error and the levels of the response. Carried on through the 32 cycles
# of the response it adds 528 times itself to the summed error, 5.3 ps cycles at the limit,
# against 51 to 131 ps cycles of the transistors' largest summed response at the five
# corners in the CI run of d21ad1c.
HOLD_CYCLES = 82          # detector cycles from release to the step
HOLD_WINDOW = 16
HOLD_WINDOWS = 4
TREND_LIMIT = 0.01e-12    # s a cycle
RESPONSE_CYCLES = 32      # cycles of step response compared with the model
TAIL_CYCLES = 2
RELEASE_RUN_CYCLES = 7    # the short run from the preset start, for the first detector event
PROBE_CYCLES = 10         # detector cycles of the first run from lock that give its charge balance
SPACING_CYCLES = 8        # last cycles of the response that give the tap spacing

# SUPPLY STEP
SUPPLY_STEP = -0.05       # share of vdd, on the IP and the logic's stand-ins
SUPPLY_RAMP = 10e-9
SUPPLY_CYCLES = 16        # reference cycles from the start of the ramp
SUPPLY_SETTLE_CYCLES = 3  # the peak must come before the run's last cycles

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

def step_edge(hold=HOLD_CYCLES):
    """Index from 1 of the first reference edge that carries the step."""
    return RELEASE_EDGE + 1 + hold


def total_cycles(hold=HOLD_CYCLES):
    return step_edge(hold) + RESPONSE_CYCLES + TAIL_CYCLES


def probe_cycles():
    """Length of the first run from lock, with a cycle to spare for a detector that starts
    one edge late."""
    return RELEASE_EDGE + START_CYCLES + PROBE_CYCLES + 3


def supply_start(period=1.0 / FREF, hold=HOLD_CYCLES):
    """Start of the supply ramp, after the last cycle that the step response reads."""
    return total_cycles(hold) * period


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


def supply_values(vdd, cycles, supply, period=1.0 / FREF):
    """Start, ramp and final level of the stepped supply, from (start, share of vdd). Without
    a step the ramp lies after the end of the run."""
    if supply is None:
        return {"tsupply": f"{(cycles + 1) * period:.6e}", "tramp": f"{SUPPLY_RAMP:.6e}", "vstep": f"{vdd:.4f}"}
    start, share = supply
    if not 0 < start < cycles * period:
        raise MeasureError(f"supply step at {start:g} s lies outside the {cycles} cycles")
    if not -0.2 < share < 0.2 or share == 0:
        raise MeasureError(f"supply step of {share!r} of vdd is not a step of this bench")
    return {"tsupply": f"{start:.6e}", "tramp": f"{SUPPLY_RAMP:.6e}", "vstep": f"{vdd * (1 + share):.4f}"}


def write_deck(run_dir, band, vpreset, vdd, cycles, step_at, release_edge, period=1.0 / FREF, supply=None):
    """Transistor deck started at the preset vc in the band, released after release_edge,
    with the reference stepped from edge step_at on (never when None) and the supply stepped
    as supply_values takes it."""
    if band not in range(4):
        raise MeasureError(f"band must be 0 to 3, got {band!r}")
    text = DECK.read_text()
    marker = "REFERENCE_EDGES"
    if text.count(marker) != 1:
        raise MeasureError(f"{DECK.name}: no single {marker}")
    text = text.replace(marker, reference_edges(vdd, cycles, step_at, period))
    values = {"fref": f"{1.0 / period:.6e}", "vpreset": f"{vpreset:.4f}", "band0": band & 1, "band1": band >> 1,
              "trelease": f"{(release_edge + 0.5) * period:.6e}", "ncycles": cycles,
              **supply_values(vdd, cycles, supply, period)}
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


def held_trend(errors, window=HOLD_WINDOW):
    """Change a cycle of the held errors over the last window: the mean of its second half
    less that of its first, over half the window. A ripple that repeats within a control
    cycle of eight drops out."""
    x = measure._vector(errors, "held errors")
    if window < 2 or window % 2:
        raise MeasureError(f"the window must be an even count of cycles, got {window!r}")
    if x.size < window:
        raise MeasureError(f"{x.size} held cycles are too few for a window of {window}")
    half = window // 2
    return float((x[-half:].mean() - x[-window:-half].mean()) / half)


def tail_gain(response):
    """vc change a cycle per second of line error over the response, a least-squares line
    through zero of each cycle's vc step against its error."""
    if not isinstance(response, dict) or not {"vc", "error"} <= response.keys():
        raise MeasureError("the response needs 'vc' and 'error'")
    vc = measure._vector(response["vc"], "vc response")
    error = measure._vector(response["error"], "error response")
    if vc.size != error.size or vc.size < 4:
        raise MeasureError(f"{vc.size} vc readings and {error.size} errors cannot give a gain")
    steps, error = np.diff(vc), error[:-1]
    if not np.any(error):
        raise MeasureError("the error response is zero, so it gives no gain")
    return float(np.dot(steps, error) / np.dot(error, error))


# AGREEMENT

def response_share_pct(transistor, model):
    """Largest difference of two responses as a share of the transistors' largest."""
    a = measure._vector(transistor, "transistor response")
    b = measure._vector(model, "model response")
    if a.size != b.size or a.size < 2:
        raise MeasureError(f"responses of {a.size} and {b.size} cycles cannot be compared")
    scale = float(np.max(np.abs(a)))
    if scale <= 0:
        raise MeasureError("the transistors show no response")
    return float(np.max(np.abs(a - b)) / scale * 100)


def agreement_pct(transistor, model):
    """Agreement of the step responses, each a dict of 'vc' and 'error' over the same cycles:
    the vc response, and the running sum of the error response. Returns the worse share and
    the two parts."""
    parts = []
    for response, name in ((transistor, "transistor"), (model, "model")):
        if not isinstance(response, dict) or not {"vc", "error"} <= response.keys():
            raise MeasureError(f"the {name} response needs 'vc' and 'error'")
        parts.append({key: measure._vector(response[key], f"{name} {key} response") for key in ("vc", "error")})
    sizes = {part[key].size for part in parts for key in ("vc", "error")}
    if len(sizes) != 1 or sizes.pop() < RESPONSE_CYCLES:
        raise MeasureError(f"the responses must hold the same {RESPONSE_CYCLES} cycles or more")
    transistor, model = parts
    vc = response_share_pct(transistor["vc"], model["vc"])
    total = response_share_pct(np.cumsum(transistor["error"]), np.cumsum(model["error"]))
    return max(vc, total), vc, total


# CYCLES OF A RUN

def run_cycles(wave, vdd, period=1.0 / FREF):
    """Per n8 edge: the index of the n0 edge that launched it, the line delay less T, the
    error that the detector sees against the next n0 edge, and vc read half a period after
    both n0 edges, between the pump's pulses. The change is NaN past the end of the run."""
    t = wave["time"]
    half = vdd / 2
    n0 = measure.crossings(t, wave["v(xdut.n0)"], half, "rise")
    n8 = measure.crossings(t, wave["v(xdut.n8)"], half, "rise")
    launched, errors = line_errors(n0, n8, period)
    keep = launched + 1 < n0.size
    launched, errors = launched[keep], errors[keep]
    compared = n0[launched + 1]
    vc = wave["v(xdut.vc)"]
    read = np.interp(n0[launched] + period / 2, t, vc)
    following = compared + period / 2
    change = np.where(following <= t[-1], np.interp(following, t, vc) - read, np.nan)
    return {"n0": n0, "launched": launched, "errors": errors, "seen": n0[launched] + period + errors - compared,
            "compared": compared, "vc": read, "vc_steps": change}


def released(wave, vdd):
    return measure.crossings(wave["time"], wave["v(xdut.pd_en)"], vdd / 2, "rise")[0]


def first_detector_cycle(cycles, release):
    """Index of the first cycle whose comparison comes after release."""
    counted = np.flatnonzero(cycles["compared"] > release)
    if counted.size == 0:
        raise MeasureError("no detector cycle after release")
    return int(counted[0])


# FIRST RUN FROM LOCK

def evaluate_probe(run_dir, vdd, period=1.0 / FREF):
    """The first run from the fitted D = T: the line error and vc of its first detector
    cycle, whose n8 edge leaves before the pump has moved vc, and the charge balance of the
    PROBE_CYCLES cycles that follow START_CYCLES more."""
    wave = measure.read_wrdata(Path(run_dir) / "loop.txt")
    cycles = run_cycles(wave, vdd, period)
    start = first_detector_cycle(cycles, released(wave, vdd))
    chosen = np.arange(start + START_CYCLES, start + START_CYCLES + PROBE_CYCLES)
    steps = cycles["vc_steps"][chosen[chosen < cycles["vc_steps"].size]]
    if steps.size < PROBE_CYCLES or np.any(np.isnan(steps)):
        raise MeasureError(f"the first run holds {int(np.sum(~np.isnan(steps)))} of the {PROBE_CYCLES} "
                           f"detector cycles of its charge balance")
    if np.any(np.diff(cycles["launched"][start:chosen[-1] + 1]) != 1):
        raise MeasureError("an n8 edge is missing from the first run's detector cycles")
    balance, slope = charge_balance(cycles["seen"][chosen], steps)
    return {"error": float(cycles["errors"][start]), "vc": float(cycles["vc"][start]), "balance": balance,
            "slope": slope}


def represet_vc(fit, vc, error, target, vdd, period=1.0 / FREF):
    """vc at which the fitted line is longer than at vc by target less error, so that a run
    preset there starts with the error target. The step follows the fitted line between
    the two points, because at tt its slope grows by 7 % over the 25 mV of the step."""
    if not all(np.isfinite(value) for value in (vc, error, target)):
        raise MeasureError(f"cannot re-preset from vc {vc!r}, error {error!r} and target {target!r}")
    if abs(target - error) > period / 4:
        raise MeasureError(f"the charge balance lies {(target - error) * 1e12:.1f} ps from the error, "
                           f"more than T/4")
    new = fit.lock_vc(float(fit.line_delay(vc)) + target - error, vdd)
    if new is None or not 0.3 < new < vdd - 0.1:
        raise MeasureError(f"the band cannot move its delay by {(target - error) * 1e12:.1f} ps from vc {vc:.4f} V")
    return float(new)


# RUN FROM LOCK

def evaluate(run_dir, vdd, gain, window, period=1.0 / FREF):
    """Loop figures of the run started at the static error, and its step response.

    gain is the line's delay change per volt of vc in the band (negative), and window the
    sampler's narrower window in s. Returns the figures and the RESPONSE_CYCLES cycles of
    response from the first launched by a stepped edge: vc and the line error, each less
    its level over the last window of held cycles.
    """
    if not gain < 0:
        raise MeasureError(f"the line's gain must be negative, got {gain!r}")
    wave = measure.read_wrdata(Path(run_dir) / "loop.txt")
    t = wave["time"]
    half = vdd / 2

    # EDGES AND ERRORS
    table = run_cycles(wave, vdd, period)
    n0, launched, errors = table["n0"], table["launched"], table["errors"]
    release = released(wave, vdd)
    stepped = step_index(n0, period, after=release)
    # The first cycle that counts is the first n8 edge compared after release and
    # START_CYCLES more.
    first = first_detector_cycle(table, release) + START_CYCLES
    before = np.flatnonzero((np.arange(errors.size) >= first) & (launched < stepped))
    after = np.flatnonzero(launched >= stepped)
    if before.size < 8:
        raise MeasureError(f"only {before.size} cycles between release and the step")
    if after.size < RESPONSE_CYCLES:
        raise MeasureError(f"only {after.size} cycles after the step, {RESPONSE_CYCLES} needed")
    after = after[:RESPONSE_CYCLES]
    if np.any(np.diff(launched[before[0]:after[-1] + 1]) != 1):
        raise MeasureError("an n8 edge is missing between release and the end of the response")
    # The last n8 edge before the step leaves the line while the stepped edge enters it,
    # which moves it by about a picosecond, so the held figures end one cycle earlier.
    held_cycles = before[:-1]
    hold = errors[held_cycles]

    # CHARGE PER CYCLE
    # The vc change of a cycle is the charge of the comparison of its n8 edge with the next
    # n0 edge, which the step delays in one cycle.
    cycles = np.concatenate([before, after])
    vc_steps = table["vc_steps"][cycles]
    if np.any(np.isnan(vc_steps)):
        raise MeasureError("the run ends before the last vc reading")
    seen = table["seen"][cycles]
    balance, pump_gain = charge_balance(seen, vc_steps)

    # LEVELS BEFORE THE STEP
    # The last window of held cycles, which the settled start judges, gives the levels that
    # the response is taken against.
    start = max(0, hold.size - HOLD_WINDOW)
    error_level = float(hold[start:].mean())
    vc_level = float(table["vc"][held_cycles][start:].mean())
    response = {"error": errors[after] - error_level, "vc": table["vc"][after] - vc_level}

    # RIPPLE
    # What is left from cycle to cycle about a cubic in the cycle count. The cubic follows
    # the loop's settling, about a hundredth of the reference, but not a ripple that
    # repeats within a control cycle of eight.
    counted = np.arange(hold.size)
    residual = hold - np.polyval(np.polyfit(counted, hold, 3), counted)

    # HOLD
    # The step itself upsets the harmonic check for a cycle or two, so order_ok counts
    # before it.
    t0, t1 = n0[launched[before[0]]], n0[launched[after[-1]] + 1]
    inside = (t >= t0) & (t <= t1)
    flags_low = all(np.all(wave[name][inside] < half) for name in ("v(vc_low)", "v(vc_high)"))
    order = bool(np.all(wave["v(order_ok)"][(t >= t0) & (t < n0[stepped])] > half))
    count = order and bool(np.all(np.abs(errors[cycles]) < period / 4))
    sign = pump_gain * gain < 0
    in_window = flags_low and bool(np.all(np.abs(hold) < window))
    power = measure.mean_power(t, np.full_like(t, vdd), -wave["i(vdd)"], t0, n0[launched[held_cycles[-1]]])

    # TAP SPACING WITHOUT MISMATCH
    # Over the last cycles of the response, nearest the static point. The wrap gap carries
    # the tap8 error of those cycles.
    last = after[-SPACING_CYCLES:]
    t_first, t_end = n0[launched[last[0]]], n0[launched[last[-1]]]
    taps = [measure.crossings(t, wave[f"v(tap{k})"], half, "rise") for k in range(1, 9)]
    taps = [edges[(edges >= t_first) & (edges <= t_end)] for edges in taps]
    spacing = measure.spacing_error_pct(taps, period)

    np.savetxt(Path(run_dir) / "hold.csv",
               np.column_stack([np.arange(cycles.size), n0[launched[cycles]], errors[cycles], seen,
                                table["vc"][cycles], vc_steps]),
               header="cycle n0_s error_s detector_error_s vc_v vc_step_v", fmt="%.6e")

    spe = error_level
    figures = {
        "locked": int(in_window and count and sign),
        "held": int(in_window),
        "count_ok": int(count),
        "order_ok": int(order),
        "sign_ok": int(sign),
        "window_ok": int(flags_low),
        "hold_cycles": int(hold.size),
        "spe_ps": abs(spe) * 1e12,
        "spe_signed_ps": spe * 1e12,
        "spe_balance_ps": balance * 1e12,
        "start_error_ps": float(hold[0]) * 1e12,
        "end_error_ps": float(hold[-1]) * 1e12,
        "start_offset_ps": float(hold[0] - error_level) * 1e12,
        "trend_rms_ps": float(np.sqrt(np.mean((hold[start:] - error_level) ** 2))) * 1e12,
        "held_trend_ps_per_cycle": held_trend(hold) * 1e12,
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


# SUPPLY STEP

def evaluate_supply_step(run_dir, vdd, start, period=1.0 / FREF):
    """Peak of the error that the detector sees from the start of the supply ramp, its cycle
    counted from there, and whether the sampler's early and late flags rose."""
    wave = measure.read_wrdata(Path(run_dir) / "loop.txt")
    cycles = run_cycles(wave, vdd, period)
    chosen = np.flatnonzero(cycles["compared"] >= start)
    if chosen.size < SUPPLY_CYCLES - 2:
        raise MeasureError(f"only {chosen.size} cycles after the supply step")
    if np.any(np.diff(cycles["launched"][chosen]) != 1):
        raise MeasureError("an n8 edge is missing after the supply step")
    seen = cycles["seen"][chosen]
    peak = int(np.argmax(np.abs(seen)))
    if peak >= seen.size - SUPPLY_SETTLE_CYCLES:
        raise MeasureError(f"the error still grows {peak} cycles after the supply step, at the end of the run")
    late = wave["time"] >= start
    return {"peak": float(seen[peak]), "cycle": peak,
            **{flag: int(np.any(wave[f"v({flag})"][late] > vdd / 2)) for flag in ("early", "late")}}


def supply_margin_pct(peak, window):
    """Side of the sampler's window that the peak error lies on, and the share of that
    side's width left at the peak. A late n8 edge gives a positive error."""
    if not np.isfinite(peak):
        raise MeasureError(f"the peak error must be a number, got {peak!r}")
    side = "late" if peak > 0 else "early"
    if not isinstance(window, dict) or side not in window:
        raise MeasureError(f"no {side} window: {window!r}")
    width = window[side]
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not np.isfinite(width) or width <= 0:
        raise MeasureError(f"the {side} window {width!r} is not a positive number")
    return side, (width - abs(peak)) / width * 100
