import json
import math
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kotlane import bench, loop, measure
from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
TEMPLATE = MODEL / "loop_model.sp"
VERILOG_A = [MODEL / "vcdl_line.va", MODEL / "phase_clock.va"]
COSIM = MODEL / "kotlane_ctrl_cosim.sv"
RTL = ROOT / "rtl"

BANDS = 4
TRIPS = ["low", "low_release", "high", "high_release",
         "in_low", "in_low_release", "in_high", "in_high_release"]
OUTPUTS = ["time", "v(theta_ref)", "v(phase8)", "v(delay)", "v(vc)", "v(band0)", "v(band1)",
           "v(park_a)", "v(pd_en_m)", "v(early_m)", "v(late_m)", "v(order_ok_m)", "v(vc_low_m)",
           "v(vc_high_m)", "v(vc_in_low_m)", "v(vc_in_high_m)", "v(lock_m)", "v(fail_m)", "v(rdata)", "v(held)"]

FIT_TOLERANCE = 0.015     # largest relative error of a band's cubic against its table
PARK_TAU = 4e-9           # park switch, vc from 0.5 to 1.7 V in about 10 ns as the lf block
SAMPLES_PER_CYCLE = 20    # written samples; edges are taken from the phases, not the clocks
CTRL_CLK = 100e6          # cfg_clk of the logic
RESET_CYCLES = 3          # clk_ctl cycles with rst_n low
MEASURED_CYCLES = 32
# Edge step of the searches, the drift runs and the logic bench's cases, which read flags,
# bands and vc. Against the models' own 0.1 ps, a search at tt locked in the same cycle
# with vc 0.3 mV apart, in a third of the time. Responses and bandwidths keep 0.1 ps.
SEARCH_FINE_STEP = 1e-12
STATUS = 1                # register address
GATE = 1e-12              # must match the deck's gate delay
SPE_CYCLES = 240          # model_spe's run, as long as a settle

costs = {}                # CPU seconds of each simulation or build, by its folder name


# PARAMETERS

def check_params(params):
    """Refuse a parameter dict that misses a field or holds an unusable value."""
    if not isinstance(params, dict):
        raise MeasureError(f"model parameters must be a dict, got {type(params).__name__}")
    for key in ["corner", "vdd", "temp", "bands", "bias_tau_ns", "pump", "pulse_ps", "detector_delay_ps",
                "trips_v", "window_ps", "cap_f", "supply_pct_per_pct", "tc_ppm_per_k", "charge",
                "monitor_delay_ns"]:
        if key not in params:
            raise MeasureError(f"model parameters: no '{key}'")

    def number(value, name, low=None, high=None):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model parameters: {name} is not a finite number ({value!r})")
        if (low is not None and value <= low) or (high is not None and value >= high):
            raise MeasureError(f"model parameters: {name} = {value!r} lies outside ({low}, {high})")
        return float(value)

    def table(values, name, positive=False):
        try:
            x = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"model parameters: {name} is not a list of numbers") from None
        if x.ndim != 1 or x.size < 4 or not np.all(np.isfinite(x)):
            raise MeasureError(f"model parameters: {name} needs at least four finite numbers")
        if positive and np.any(x <= 0):
            raise MeasureError(f"model parameters: {name} holds a value that is not positive")
        return x

    vdd = number(params["vdd"], "vdd", 0, 5)
    number(params["temp"], "temp", -274, 400)
    number(params["bias_tau_ns"], "bias_tau_ns", 0, 1000)
    number(params["pulse_ps"], "pulse_ps", 10, 2000)
    number(params["detector_delay_ps"], "detector_delay_ps", 20, 2000)
    number(params["cap_f"], "cap_f", 0, 1e-9)
    number(params["supply_pct_per_pct"], "supply_pct_per_pct", -10, 10)
    number(params["tc_ppm_per_k"], "tc_ppm_per_k", -1e4, 1e4)

    # SUPPLY STEP TERMS
    for key in ("supply_curve", "supply_fast_pct_per_pct", "supply_fast_tau_ns"):
        if key not in params:
            raise MeasureError(f"model parameters: no '{key}'")
    number(params["supply_curve"], "supply_curve", -1000, 1000)
    number(params["supply_fast_pct_per_pct"], "supply_fast_pct_per_pct", -10, 10)
    number(params["supply_fast_tau_ns"], "supply_fast_tau_ns", 0, 1000)

    bands = params["bands"]
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise MeasureError(f"model parameters: bands must list {BANDS} bands")
    for k, band in enumerate(bands):
        if not isinstance(band, dict) or "vc" not in band or "cell_ps" not in band:
            raise MeasureError(f"model parameters: band {k} needs 'vc' and 'cell_ps'")
        vc = table(band["vc"], f"band {k} vc")
        cell = table(band["cell_ps"], f"band {k} cell_ps", positive=True)
        if vc.size != cell.size:
            raise MeasureError(f"model parameters: band {k} has {vc.size} vc points and {cell.size} delays")
        if np.any(np.diff(vc) <= 0):
            raise MeasureError(f"model parameters: band {k} vc is not increasing")
        if np.any(np.diff(cell) >= 0):
            raise MeasureError(f"model parameters: band {k} cell delay does not fall as vc rises")

    pump = params["pump"]
    if not isinstance(pump, dict) or not all(key in pump for key in ("vc", "up_ua", "dn_ua")):
        raise MeasureError("model parameters: pump needs 'vc', 'up_ua' and 'dn_ua'")
    vc = table(pump["vc"], "pump vc")
    up = table(pump["up_ua"], "pump up_ua", positive=True)
    dn = table(pump["dn_ua"], "pump dn_ua", positive=True)
    if not vc.size == up.size == dn.size:
        raise MeasureError("model parameters: pump vc, up_ua and dn_ua differ in length")
    if np.any(np.diff(vc) <= 0) or vc[0] <= 0 or vc[-1] >= vdd:
        raise MeasureError("model parameters: pump vc must increase inside (0, vdd)")

    def per_trip(name, what, high):
        values = params[name]
        if not isinstance(values, dict):
            raise MeasureError(f"model parameters: {name} must be a dict")
        for key in TRIPS:
            if key not in values:
                raise MeasureError(f"model parameters: no {what} '{key}'")
            number(values[key], f"{what} {key}", 0, high)
        return values

    trips = per_trip("trips_v", "trip", vdd)
    # Every flag releases back into the window, and the inner pair lies inside the outer.
    order = [trips["low"], trips["low_release"], trips["in_low"], trips["in_low_release"],
             trips["in_high_release"], trips["in_high"], trips["high_release"], trips["high"]]
    if trips["low_release"] <= trips["low"] or trips["in_low_release"] <= trips["in_low"] \
            or trips["high_release"] >= trips["high"] or trips["in_high_release"] >= trips["in_high"] \
            or not trips["low"] < trips["in_low"] < trips["in_high"] < trips["high"]:
        raise MeasureError(f"model parameters: trips out of order {order}")

    per_trip("monitor_delay_ns", "monitor delay", 1000)

    window = params["window_ps"]
    if not isinstance(window, dict) or "early" not in window or "late" not in window:
        raise MeasureError("model parameters: window_ps needs 'early' and 'late'")
    number(window["early"], "window early", 0, 1000)
    number(window["late"], "window late", 0, 1000)

    charges = params["charge"]
    if not isinstance(charges, dict) or not charges or not set(charges) <= set(CHARGE_POINTS):
        raise MeasureError(f"model parameters: charge needs curves at some of the lock points "
                           f"{', '.join(CHARGE_POINTS)} (MHz) and no others")
    for point, charge in charges.items():
        if not isinstance(charge, dict) or not all(key in charge for key in CHARGE_KEYS):
            raise MeasureError(f"model parameters: charge at {point} MHz needs {', '.join(CHARGE_KEYS)}")
        number(charge["vc_v"], f"charge {point} vc_v", vc[0], vc[-1])
        number(charge["offset_ps"], f"charge {point} offset_ps", -200, 200)
        for key in ("gain_ua", "chord_up_ua", "chord_dn_ua"):
            number(charge[key], f"charge {point} {key}", 0, 10000)
        for key in ("reach_up_ps", "reach_dn_ps"):
            number(charge[key], f"charge {point} {key}", -1e-9, 100)
        detector_skew(params, float(point) * 1e6)
    return params


# PUMP CHARGE
# The charge deck's curve at each lock point: the zero, the slope within a few picoseconds
# of it, and each side's chord 20 to 40 ps out. The model's pump gives the chord's current
# while one flop alone is set, and the near slope's over its first reach.

CHARGE_POINTS = ("600", "300")
CHARGE_KEYS = ("vc_v", "offset_ps", "gain_ua", "chord_up_ua", "chord_dn_ua", "reach_up_ps", "reach_dn_ps")


def charge_at(params, fref):
    """The charge curve of the lock point nearer fref, on a log scale."""
    point = "600" if fref >= math.sqrt(300e6 * 600e6) else "300"
    if point not in params["charge"]:
        raise MeasureError(f"model parameters: no charge curve at the {point} MHz lock point for {fref / 1e6:g} MHz")
    return params["charge"][point]


def pump_shape(params, fref):
    """Scale of the DC currents while one flop alone is set (chord) and over the first
    reach of it (near), each side, with the reaches in s."""
    charge = charge_at(params, fref)
    pump = params["pump"]
    up = float(np.interp(charge["vc_v"], pump["vc"], pump["up_ua"]))
    dn = float(np.interp(charge["vc_v"], pump["vc"], pump["dn_ua"]))
    return {"up": (charge["chord_up_ua"] / up, charge["gain_ua"] / up, charge["reach_up_ps"] * 1e-12),
            "dn": (charge["chord_dn_ua"] / dn, charge["gain_ua"] / dn, charge["reach_dn_ps"] * 1e-12)}


def one_sided_error(charge, current, chord, near, reach):
    """Time that one flop alone must be set to carry charge (C) at current (A), scaled by
    near over its first reach and by chord beyond."""
    if charge <= near * current * reach:
        return charge / (near * current)
    return reach + (charge - near * current * reach) / (chord * current)


def detector_skew(params, fref):
    """Delay of the feedback detector input beyond the reference input, in s, that puts the
    zero of the model's charge per cycle at the transistors' offset at the lock point of fref.

    Both flops are set together for the pulse less the gate delay, at the DC currents, and
    the earlier one alone for the error. The model's own zero is where the one-sided charge,
    at the shaped current, makes up the DC mismatch over that width.
    """
    charge = charge_at(params, fref)
    pump = params["pump"]
    up = float(np.interp(charge["vc_v"], pump["vc"], pump["up_ua"])) * 1e-6
    dn = float(np.interp(charge["vc_v"], pump["vc"], pump["dn_ua"])) * 1e-6
    width = params["pulse_ps"] * 1e-12 - GATE
    shape = pump_shape(params, fref)
    if dn >= up:
        own = one_sided_error((dn - up) * width, up, *shape["up"])
    else:
        own = -one_sided_error((up - dn) * width, dn, *shape["dn"])
    skew = own - charge["offset_ps"] * 1e-12
    if abs(skew) >= params["detector_delay_ps"] * 1e-12 / 2:
        raise MeasureError(f"model parameters: a detector skew of {skew * 1e12:.1f} ps does not fit "
                           f"the {params['detector_delay_ps']} ps detector delay")
    return skew


def load_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read as JSON ({error})") from None
    return check_params(params)


# BAND TABLES

@dataclass
class BandFit:
    """ln(cell delay / 1 ps) as a cubic in vc over [lo, hi], tangent beyond."""
    lo: float
    hi: float
    coefficients: tuple   # c0, c1, c2, c3
    error: float          # largest relative error against the table

    def log_cell(self, vc):
        vc = np.asarray(vc, dtype=float)
        end = np.clip(vc, self.lo, self.hi)
        c0, c1, c2, c3 = self.coefficients
        value = c0 + end * (c1 + end * (c2 + end * c3))
        slope = c1 + end * (2 * c2 + end * 3 * c3)
        return value + slope * (vc - end)

    def line_delay(self, vc):
        """Line delay in seconds, eight cells."""
        return 8e-12 * np.exp(self.log_cell(vc))

    def line_gain(self, vc):
        """dD/dvc in s/V, negative as the line speeds up with vc."""
        c0, c1, c2, c3 = self.coefficients
        end = np.clip(vc, self.lo, self.hi)
        return self.line_delay(vc) * (c1 + end * (2 * c2 + end * 3 * c3))

    def lock_vc(self, period, vdd):
        """vc in [0, vdd] where the line delay is one period, or None when it is out of reach."""
        low, high = 0.0, vdd
        if not self.line_delay(high) <= period <= self.line_delay(low):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.line_delay(middle) > period:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def fit_bands(params):
    fits = []
    for k, band in enumerate(params["bands"]):
        vc = np.asarray(band["vc"], dtype=float)
        cell = np.asarray(band["cell_ps"], dtype=float)
        c3, c2, c1, c0 = np.polyfit(vc, np.log(cell), 3)
        fit = BandFit(float(vc[0]), float(vc[-1]), (c0, c1, c2, c3), 0.0)
        fit.error = float(np.max(np.abs(fit.line_delay(vc) / 8e-12 / cell - 1)))
        if fit.error > FIT_TOLERANCE:
            raise MeasureError(
                f"band {k}: the cubic misses the table by {fit.error * 100:.2f} % (at most {FIT_TOLERANCE * 100} %)")
        dense = np.linspace(fit.lo, fit.hi, 200)
        if np.any(fit.line_gain(dense) >= 0):
            raise MeasureError(f"band {k}: the fitted delay does not fall over the whole table")
        fits.append(fit)
    return fits


def pump_current(params, vc):
    """Mean of the up and down currents at vc, in A."""
    pump = params["pump"]
    up = np.interp(vc, pump["vc"], pump["up_ua"])
    dn = np.interp(vc, pump["vc"], pump["dn_ua"])
    return (up + dn) / 2 * 1e-6


class BandChoice(NamedTuple):
    band: int
    vc: float
    one_sided: bool       # locked with vc_in_low or vc_in_high set (margin_low)
    returned: bool        # kept on the way back from the slower band


def settled_flags(vc, trips):
    """Monitor flags at a vc reached by falling from vdd, as (low, in_low, in_high, high)."""
    return (vc < trips["low"], vc < trips["in_low"], vc > trips["in_high_release"], vc > trips["high_release"])


def lock_offset(params, fref):
    """Line delay less T at which the loop settles at fref, from the detector and pump's
    charge balance on transistors (zero for parameters without it)."""
    if "charge" not in params:
        return 0.0
    return charge_at(params, fref)["offset_ps"] * 1e-12


def search_band(params, fref):
    """Band and vc that the band search keeps, by its rules applied to the fitted tables.

    Each trial is judged on the flags at the band's lock point (where the line is the
    detector's offset longer than T), which vc reaches by falling from vdd after park. A
    band too slow to reach the reference holds vc at vdd, and one too fast pulls it to ground.
    """
    period = 1.0 / fref
    vdd = params["vdd"]
    trips = params["trips_v"]
    fits = fit_bands(params)

    delay = period + lock_offset(params, fref)

    def lock_point(band):
        vc = fits[band].lock_vc(delay, vdd)
        if vc is None:
            return vdd if fits[band].line_delay(vdd) > delay else 0.0
        return vc

    band, fallback, returned = 0, False, False
    while True:
        vc = lock_point(band)
        low, in_low, in_high, high = settled_flags(vc, trips)

        # TRIAL OR WAIT
        if low:
            ends = True
        elif returned:
            ends = high
        elif band == 0 and high:
            raise MeasureError(f"{fref / 1e6:g} MHz is above the range: band 0 stays above the high trip")
        elif fallback and high:
            band, returned = band - 1, True
            continue
        elif band > 0 and in_high:
            ends = high
        elif band < BANDS - 1 and in_low:
            band, fallback = band + 1, True
            continue
        else:
            ends = False
        if not ends:
            return BandChoice(band, vc, in_low or in_high, returned)

        # NEXT SLOWER BAND
        if band == BANDS - 1 and low:
            raise MeasureError(f"{fref / 1e6:g} MHz is below the range: band 3 is exhausted")
        if band == BANDS - 1:
            raise MeasureError(f"{fref / 1e6:g} MHz fails: band 3 is kept above the high release until its timeout")
        band, fallback, returned = band + 1, False, False


def sweep_references(params, low=300e6, high=600e6, spread=0.005, merge=0.002, extra=(533e6,)):
    """References at the band edges of the fitted tables, 0.5 % either side of each edge.

    At each boundary the edges are where the faster band's lock point meets its inner low
    and low trips, and where the slower band's meets its inner high and high releases.
    """
    trips = params["trips_v"]
    fits = fit_bands(params)
    edges = []
    for band in range(BANDS - 1):
        for fit, names in ((fits[band], ("in_low", "low")), (fits[band + 1], ("in_high_release", "high_release"))):
            for name in names:
                delay = float(fit.line_delay(trips[name]))
                edges.append(1.0 / (delay - lock_offset(params, 1.0 / delay)))
    candidates = [edge * (1 + side * spread) for edge in edges for side in (-1, 1)] + list(extra)
    references = []
    for fref in sorted(f for f in candidates if low <= f <= high):
        if references and fref <= references[-1] * (1 + merge):
            continue
        references.append(fref)
    return references


def sweep_figures(params, results):
    """Misses, least margin and one-sided locks over searches from reset at swept references,
    and the references where the logic's band differs from search_band's.

    results maps each reference to its search figures. A miss ends without the lock flag
    held and vc inside the outer trips. One-sided locks are read from STATUS bit 7
    (margin_low), and those that differ from the monitor flags are listed.
    """
    if not results:
        raise MeasureError("no swept searches")
    trips = params["trips_v"]
    figures = {"count": len(results), "misses": [], "margin_v": None, "margin_fref": None,
               "one_sided": 0, "disagree": [], "bit_disagree": []}
    for fref, result in sorted(results.items()):
        try:
            expected = search_band(params, fref).band
        except MeasureError:
            expected = None
        found = result["band"] if result["locked"] else None
        if found != expected:
            figures["disagree"].append((fref, found, expected))
        if not result["locked"]:
            figures["misses"].append(fref)
            continue
        margin = min(result["vc"] - trips["low"], trips["high"] - result["vc"])
        if figures["margin_v"] is None or margin < figures["margin_v"]:
            figures["margin_v"], figures["margin_fref"] = margin, fref
        bit = result["status"] >> 7 & 1
        figures["one_sided"] += bit
        if bit != result["one_sided"]:
            figures["bit_disagree"].append(fref)
    return figures


def loop_estimate(params, fit, vc, fref):
    """First-order loop gain per cycle and its -3 dB point, K_line * I_cp / C and beta * f / 2 pi,
    with the pump's charge per second of error near lock at the lock point of fref."""
    charge = charge_at(params, fref)
    scale = charge["gain_ua"] * 1e-6 / pump_current(params, charge["vc_v"])
    beta = abs(float(fit.line_gain(vc))) * pump_current(params, vc) * scale / params["cap_f"]
    return beta, beta * fref / (2 * math.pi)


# STIMULUS

@dataclass
class Stimulus:
    """Reference phase in cycles, and the line's copy of it one period later.

    tones are (fm, period amplitude in s) pairs of phase modulation. A phase step delays
    every reference edge after step_at by step. A retune moves the frequency to
    retune_to at retune_at. A reference stopped at stop_at keeps its phase and reports
    no frequency until resume_at, if that is given. vsup and dtemp are (time, value) points.
    """
    fref: float
    step: float = 0.0
    step_at: float = 0.0
    tones: list = field(default_factory=list)
    retune_at: float = 0.0
    retune_to: float = 0.0
    stop_at: float = 0.0
    resume_at: float = 0.0
    vsup: list = field(default_factory=list)
    dtemp: list = field(default_factory=list)

    def phase(self, t):
        """Reference phase at the expression t."""
        if self.stop_at:
            held = f"min({t}, {num(self.stop_at)})"
            if self.resume_at:
                held += f" + max({t} - {num(self.resume_at)}, 0)"
            t = held
        terms = [f"{num(self.fref)}*({t})"]
        if self.retune_at:
            terms.append(f"({num(self.retune_to - self.fref)})*max({t} - {num(self.retune_at)}, 0)")
        if self.step:
            # Taken over 10 ps. step_at must fall where the reference is low, so that no edge is split.
            terms.append(f"({num(-self.fref * self.step)})*min(max(({t} - {num(self.step_at)})/10p, 0), 1)")
        # Each tone starts at zero phase and zero frequency offset, so a loop started at
        # lock sees no step in period.
        for fm, amplitude in self.tones:
            terms.append(f"{num(self.tone_phase(fm, amplitude))}*(1 - cos({num(2 * math.pi * fm)}*({t})))")
        return " + ".join(terms)

    def tone_phase(self, fm, amplitude):
        """Phase amplitude in cycles that gives a period amplitude between adjacent edges."""
        return amplitude * self.fref / (2 * math.sin(math.pi * fm / self.fref))

    def frequency(self, t):
        """Frequency in GHz at the expression t, zero once the reference stops."""
        value = f"{num(self.fref / 1e9)}"
        if self.retune_at:
            value += f" + ({num((self.retune_to - self.fref) / 1e9)})*u({t} - {num(self.retune_at)})"
        if self.stop_at:
            running = f"1 - u({t} - {num(self.stop_at)})"
            if self.resume_at:
                running += f" + u({t} - {num(self.resume_at)})"
            value = f"({value})*({running})"
        return value

    def line_lag(self):
        """One period of the line's copy, which takes the new period once the copy is retuned."""
        period = 1.0 / self.fref
        if not self.retune_at:
            return num(period)
        return f"({num(period)} + ({num(1.0 / self.retune_to - period)})*u(time - {num(self.retune_at + period)}))"

    def text(self, vdd):
        line_time = f"(time - {self.line_lag()})"
        line_frequency = self.frequency(f"(time - {num(1.0 / self.fref)})")
        lines = [
            "* REFERENCE PHASE",
            f"btheta_ref theta_ref 0 v={{{self.phase('time')}}}",
            f"bfreq_ref freq_ref 0 v={{{self.frequency('time')}}}",
            "* The line's input lags by one period, as the transistor line carries a phase step",
            "* to n8 one period after it reaches the detector. The line subtracts its delay times",
            "* this frequency, a whole cycle at lock, so the lag drops out of its output phase.",
            f"btheta_line theta_line 0 v={{{self.phase(line_time)}}}",
            f"bfreq_line freq_line 0 v={{{line_frequency}}}",
            "* SUPPLY AND TEMPERATURE",
            source("vsup", "vsup", self.vsup, vdd),
            source("vdtemp", "dtemp", self.dtemp, 0.0),
        ]
        return "\n".join(lines) + "\n"


def num(value):
    return f"{float(value):.12g}"


def source(name, node, points, value):
    if not points:
        return f"{name} {node} 0 {num(value)}"
    pairs = " ".join(f"{num(t)} {num(v)}" for t, v in points)
    return f"{name} {node} 0 pwl({pairs})"


# CONTROLS

@dataclass
class Forced:
    """Band, park and pd_en_a from fixed sources, released from the start."""
    band: int
    park: bool = False

    def text(self, vdd, period):
        if self.band not in range(BANDS):
            raise MeasureError(f"band must be 0 to 3, got {self.band!r}")
        return "\n".join([
            "* FIXED CONTROL PINS",
            f"vband0 band0 0 {num((self.band & 1) * vdd)}",
            f"vband1 band1 0 {num((self.band >> 1) * vdd)}",
            f"vpark park_a 0 {num(float(self.park))}",
            "apd_en_a pd_en_a tie_high",
            "alock lock tie_low",
            "afail fail tie_low",
            "vrdata rdata 0 0",
        ]) + "\n"


@dataclass
class Logic:
    """kotlane_ctrl through d_cosim, out of reset after RESET_CYCLES control cycles.

    writes are (time, address, data) register writes and reads are (time, address) reads,
    whose data shows in v(rdata). Each is held from the first falling edge of cfg_clk at or
    after its time for one cfg_clk cycle, so one rising edge takes it.
    """
    library: Path
    ctrl_init: int = 0x01
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    idle_address: int = 0   # address on the bus between accesses, so rdata shows that register

    def bus(self, vdd):
        """PWL sources and bridges of cfg_we, cfg_addr and cfg_wdata for the accesses."""
        cycle = 1.0 / CTRL_CLK
        names = ["we", "addr0", "addr1"] + [f"wdata{k}" for k in range(8)]
        # Keys count cfg_clk cycles, each write from a falling edge to the next.
        steps = {name: {} for name in names}
        if self.idle_address not in range(4):
            raise MeasureError(f"idle address must be 0 to 3, got {self.idle_address!r}")
        idle = {name: 0 for name in names}
        idle.update(addr0=self.idle_address & 1, addr1=self.idle_address >> 1 & 1)
        last = -1
        accesses = [(time, address, data, 1) for time, address, data in self.writes]
        accesses += [(time, address, 0, 0) for time, address in self.reads]
        for time, address, data, write in sorted(accesses):
            if not (0 <= address <= 3 and 0 <= data <= 0xFF):
                raise MeasureError(f"register access {address!r}, {data!r} does not fit the bus")
            first = max(math.ceil(time / cycle - 0.5 - 1e-9), 0)
            if first <= last:
                raise MeasureError(f"register access at {time:g} s overlaps the one before")
            last = first
            values = {"we": write, "addr0": address & 1, "addr1": address >> 1 & 1,
                      **{f"wdata{k}": data >> k & 1 for k in range(8)}}
            for name, value in values.items():
                steps[name][first] = value
                steps[name].setdefault(first + 1, idle[name])
        lines = []
        for name in names:
            level = idle[name]
            pairs = [f"0 {num(level * vdd)}"]
            for index in sorted(steps[name]):
                if steps[name][index] != level:
                    time = (index + 0.5) * cycle
                    pairs += [f"{num(time)} {num(level * vdd)}", f"{num(time + 10e-12)} {num(steps[name][index] * vdd)}"]
                    level = steps[name][index]
            lines.append(f"vcfg_{name} cfg_{name}_a 0 pwl({' '.join(pairs)})")
        lines.append(f"acfg_bus [{' '.join(f'cfg_{n}_a' for n in names)}] [{' '.join(f'cfg_{n}' for n in names)}] clock_adc")
        return lines

    def text(self, vdd, period):
        release = RESET_CYCLES * 8 * period
        half = 0.5 / CTRL_CLK
        # d_cosim takes each vector most significant bit first.
        din = [f"cfg_wdata{k}" for k in range(7, -1, -1)] + [
            "cfg_addr1", "cfg_addr0", "cfg_we", "cfg_clk", "vc_in_high", "vc_in_low", "vc_high",
            "vc_low", "order_ok", "late", "early", "rst_n", "clk_ctl"]
        dout = [f"rdata{k}" for k in range(7, -1, -1)] + ["fail", "lock", "pd_en_a", "park", "band1_d", "band0_d"]
        return "\n".join([
            "* CONTROL LOGIC",
            f".model control_logic d_cosim simulation=\"{self.library}\" delay=1p",
            f"actrl [{' '.join(din)}] [{' '.join(dout)}] control_logic",
            ".model pin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
            "apins [band0_d band1_d] [band0 band1] pin_dac",
            "apark [park] [park_a] switch_dac",
            "* REGISTER CLOCK AND RESET",
            f"vcfg_clk cfg_clk_a 0 pulse(0 {num(vdd)} 0 10p 10p {num(half - 10e-12)} {num(2 * half)})",
            f"vrst rst_a 0 pwl(0 0 {num(release)} 0 {num(release + 10e-12)} {num(vdd)})",
            "alogic_in [cfg_clk_a rst_a] [cfg_clk rst_n] clock_adc",
            "* REGISTER WRITES",
            *self.bus(vdd),
            "* READ DATA AS ONE NUMBER",
            f"ardata [{' '.join(dout[:8])}] [{' '.join(f'{name}_m' for name in dout[:8])}] monitor_dac",
            "brdata rdata 0 v={" + " + ".join(f"{1 << k}*v(rdata{k}_m)" for k in range(8)) + "}",
        ]) + "\n"


# DECK AND RUN

def tables_text(params, fits, fine_step=None, fref=600e6):
    vdd = params["vdd"]
    # ngspice drops an OSDI model's first parameter when it follows the parenthesis
    # directly, so every card opens with a space.
    step = "" if fine_step is None else f" fine_step={num(fine_step)}"
    card = [f".model line vcdl_line( vdd={num(vdd)}{step} bias_tau={num(params['bias_tau_ns'] * 1e-9)}",
            f"+ supply={num(params['supply_pct_per_pct'])} tc={num(params['tc_ppm_per_k'] * 1e-6)}",
            f"+ supply_curve={num(params['supply_curve'])} supply_fast={num(params['supply_fast_pct_per_pct'])} "
            f"supply_tau={num(params['supply_fast_tau_ns'] * 1e-9)}"]
    for k, (fit, name) in enumerate(zip(fits, "abcd")):
        c = fit.coefficients
        card.append(f"+ lo{k}={num(fit.lo)} hi{k}={num(fit.hi)} {name}0={num(c[0])} {name}1={num(c[1])} "
                    f"{name}2={num(c[2])} {name}3={num(c[3])}")
    card[-1] += ")"
    card.append(f".model reference_clock phase_clock( vdd={num(vdd)}{step})")

    # The pump tables reach zero current at the rail that each side cannot pass.
    pump = params["pump"]
    vc = list(pump["vc"])
    up = [(0.0, pump["up_ua"][0])] + list(zip(vc, pump["up_ua"])) + [(vdd, 0.0)]
    dn = [(0.0, 0.0)] + list(zip(vc, pump["dn_ua"])) + [(vdd, pump["dn_ua"][-1])]
    up_expr = "pwl(v(vc), " + ", ".join(f"{num(x)}, {num(y * 1e-6)}" for x, y in up) + ")"
    dn_expr = "pwl(v(vc), " + ", ".join(f"{num(x)}, {num(y * 1e-6)}" for x, y in dn) + ")"
    shape = pump_shape(params, fref)
    (chord_up, near_up, reach_up), (chord_dn, near_dn, reach_dn) = shape["up"], shape["dn"]
    card += ["* PUMP CURRENTS",
             f".model reach_up d_buffer(rise_delay={num(max(reach_up, GATE))} fall_delay={num(max(reach_up, GATE))})",
             f".model reach_dn d_buffer(rise_delay={num(max(reach_dn, GATE))} fall_delay={num(max(reach_dn, GATE))})",
             f"bpump 0 vc i={{{up_expr}*(v(up_a) + {num(chord_up - 1)}*v(up_only_a) + "
             f"{num(near_up - chord_up if reach_up > 0 else 0.0)}*v(up_near_a)) - "
             f"{dn_expr}*(v(dn_a) + {num(chord_dn - 1)}*v(dn_only_a) + "
             f"{num(near_dn - chord_dn if reach_dn > 0 else 0.0)}*v(dn_near_a))}}"]
    return "\n".join(card) + "\n"


def write_deck(run_dir, params, stimulus, controls, cycles, vc_start, hold_cycles=0, fine_step=None):
    """Deck, tables and pieces of one run in run_dir; returns the deck's path.

    With hold_cycles the run stops once lock has been held for that many control cycles.
    fine_step, when given, is the edge step of the line and reference models in seconds.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = params["vdd"]
    period = 1.0 / stimulus.fref
    trips = params["trips_v"]
    values = {
        "vdd": vdd,
        "cap_f": params["cap_f"],
        "park_tau": PARK_TAU,
        "detector_delay": params["detector_delay_ps"] * 1e-12,
        "detector_skew": detector_skew(params, stimulus.fref),
        "pulse": params["pulse_ps"] * 1e-12,
        "window_early": params["window_ps"]["early"] * 1e-12,
        "window_late": params["window_ps"]["late"] * 1e-12,
        "vc_start": vc_start,
        "tstep": period / SAMPLES_PER_CYCLE,
        "tstop": cycles * period,
        "hold_rate": 1.0 / (hold_cycles * 8 * period) if hold_cycles else 0.0,
    }
    values.update({f"trip_{key}": trips[key] for key in TRIPS})
    values.update({f"delay_{key}": params["monitor_delay_ns"][key] * 1e-9 for key in TRIPS})
    text = bench.set_params(TEMPLATE.read_text(), {k: num(v) for k, v in values.items()}, TEMPLATE.name)
    (run_dir / "stimulus.sp").write_text(stimulus.text(vdd))
    (run_dir / "tables.sp").write_text(tables_text(params, fit_bands(params), fine_step, stimulus.fref))
    (run_dir / "controls.sp").write_text(controls.text(vdd, period))
    deck = run_dir / "model_run.sp"
    deck.write_text(text)
    return deck


def compile_models(run_dir):
    """OSDI of the line and the reference clock, compiled into run_dir."""
    for source_file in VERILOG_A:
        target = Path(run_dir) / source_file.with_suffix(".osdi").name
        result = subprocess.run(["openvaf", str(source_file), "-o", str(target)], capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise MeasureError(f"openvaf failed on {source_file.name}: {(result.stdout + result.stderr)[-400:]}")


def build_logic(run_dir, ctrl_init=0x01, sources=None):
    """Shared library of kotlane_ctrl_cosim for d_cosim, built by vlnggen in its own folder.

    vlnggen names the library after its first .v argument, so the wrapper is linked under
    a .v name. Verilator options go in a file, as the quote of a sized value does not
    survive the script's shell call.
    """
    if not 0 <= ctrl_init <= 0xFF:
        raise MeasureError(f"CTRL_INIT must fit in 8 bits, got {ctrl_init!r}")
    if sources is None:
        if not COSIM.is_file():
            raise MeasureError(f"no co-simulation wrapper {COSIM.relative_to(ROOT)}")
        rtl = sorted(RTL.glob("*.sv"))
        if not rtl:
            raise MeasureError(f"no control logic sources in {RTL.relative_to(ROOT)}")
        sources = [COSIM] + rtl
    sources = [Path(path).resolve() for path in sources]
    folder = Path(run_dir).resolve() / f"logic_{ctrl_init:02x}"
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "kotlane_ctrl_cosim.v"
    wrapper.unlink(missing_ok=True)
    wrapper.symlink_to(sources[0])
    (folder / "options.vc").write_text(
        f"--top-module kotlane_ctrl_cosim\n-GCTRL_INIT=8'h{ctrl_init:02X}\n--build-jobs 1\n")
    command = ["ngspice", "--", "vlnggen", "-f", "options.vc", wrapper.name] + [str(path) for path in sources[1:]]
    start = cpu_seconds()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    costs[f"logic_{ctrl_init:02x}"] = cpu_seconds() - start
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = folder / "kotlane_ctrl_cosim.so"
    if result.returncode != 0 or not library.is_file():
        raise MeasureError(f"vlnggen did not build the logic (see {folder / 'vlnggen.log'})")
    return library


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(run_dir, params, stimulus, controls, cycles, vc_start, hold_cycles=0, fine_step=None):
    """Simulate one deck in its own folder run_dir; returns its waveforms and CPU seconds.

    The OSDI files are compiled once into the parent folder and linked from there.
    """
    run_dir = Path(run_dir)
    deck = write_deck(run_dir, params, stimulus, controls, cycles, vc_start, hold_cycles, fine_step)
    if not all((run_dir.parent / path.with_suffix(".osdi").name).is_file() for path in VERILOG_A):
        compile_models(run_dir.parent)
    for source_file in VERILOG_A:
        osdi = source_file.with_suffix(".osdi").name
        (run_dir / osdi).unlink(missing_ok=True)
        (run_dir / osdi).symlink_to((run_dir.parent / osdi).resolve())
    start = cpu_seconds()
    bench.simulate(run_dir, deck, "ngspice.log")
    cost = cpu_seconds() - start
    wave = read_run(run_dir / "model.txt", cycles / stimulus.fref, bool(hold_cycles))
    return wave, cost


def read_run(path, stop, held_stop=False):
    """Waveforms of a run, which must reach stop unless it ended on its held-lock count."""
    wave = measure.read_wrdata(path)
    missing = [name for name in OUTPUTS if name not in wave]
    if missing:
        raise MeasureError(f"{path}: no column {missing[0]}")
    end = wave["time"][-1]
    if held_stop and end < stop * (1 - 1e-6) and wave["v(held)"][-1] > 1:
        return wave
    if end < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: run ends at {end:g} s, before {stop:g} s")
    return wave


# MEASUREMENT

def phase_edges(t, phase):
    """Times at which a phase in cycles passes a whole number upwards: the clock's rising edges."""
    t = measure._vector(t, "time")
    phase = measure._vector(phase, "phase")
    if t.size != phase.size:
        raise MeasureError(f"time has {t.size} samples, phase has {phase.size}")
    if t.size < 2:
        raise MeasureError("at least two samples are needed")
    measure._increasing(t, "time")
    before, after = np.floor(phase[:-1]), np.floor(phase[1:])
    if np.any(after - before > 1):
        k = int(np.argmax(after - before > 1))
        raise MeasureError(f"phase moves more than a cycle between samples at {t[k]:g} s")
    k = np.flatnonzero(after > before)
    if k.size == 0:
        raise MeasureError(f"phase never passes a whole cycle ({phase.min():g} to {phase.max():g})")
    level = after[k]
    fraction = (level - phase[k]) / (phase[k + 1] - phase[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def tap8_errors(ref_edges, n8_edges, period):
    """t(n8) - t(ref) - T for each n8 edge, the ref edge being the one nearest t(n8) - T.

    Returns the n8 edges with a ref edge within half a period of t(n8) - T, and their errors.
    """
    ref = measure._vector(ref_edges, "reference edges")
    n8 = measure._vector(n8_edges, "n8 edges")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period!r}")
    if ref.size < 2 or n8.size < 1:
        raise MeasureError("too few edges to pair")
    measure._increasing(ref, "reference edges")
    measure._increasing(n8, "n8 edges")
    target = n8 - period
    after = np.clip(np.searchsorted(ref, target), 1, ref.size - 1)
    nearest = np.where(np.abs(ref[after - 1] - target) <= np.abs(ref[after] - target), after - 1, after)
    error = n8 - ref[nearest] - period
    keep = np.abs(error) < period / 2
    if not np.any(keep):
        raise MeasureError("no n8 edge has a reference edge one period before it")
    return n8[keep], error[keep]


def sine_amplitudes(t, x, freqs):
    """Amplitudes of sinusoids at freqs in x(t), fitted together with an offset and a slope."""
    t = measure._vector(t, "time")
    x = measure._vector(x, "signal")
    freqs = measure._vector(freqs, "frequencies")
    if t.size != x.size:
        raise MeasureError(f"time has {t.size} samples, signal has {x.size}")
    if np.any(freqs <= 0) or len(set(freqs)) != freqs.size:
        raise MeasureError("frequencies must be positive and distinct")
    if t.size < 2 * freqs.size + 2 + 8:
        raise MeasureError(f"{t.size} samples are too few to fit {freqs.size} sinusoids")
    # Samples a period apart cover one more period than their first to last.
    span = (t[-1] - t[0]) * t.size / (t.size - 1)
    if span * freqs.min() < 0.99:
        raise MeasureError(f"{span:g} s is shorter than one period of {freqs.min():g} Hz")
    centred = t - t.mean()
    columns = [np.ones_like(t), centred / span]
    for f in freqs:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    a = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(a, x, rcond=None)
    if rank < a.shape[1]:
        raise MeasureError("sinusoid fit is singular")
    pairs = solution[2:].reshape(-1, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def minus_3db(freqs, gains):
    """First frequency at which the gain falls through 1/sqrt(2), linear in dB against log f."""
    f = measure._vector(freqs, "frequencies")
    g = measure._vector(gains, "gains")
    if f.size != g.size or f.size < 2:
        raise MeasureError("need at least two frequencies with one gain each")
    measure._increasing(f, "frequencies")
    if np.any(f <= 0) or np.any(g <= 0):
        raise MeasureError("frequencies and gains must be positive")
    db = 20 * np.log10(g)
    level = -10 * np.log10(2)
    if db[0] < level:
        raise MeasureError(f"gain at the lowest frequency {f[0]:g} Hz is already below -3 dB")
    below = np.flatnonzero((db[:-1] >= level) & (db[1:] < level))
    if below.size == 0:
        raise MeasureError(f"gain does not fall below -3 dB up to {f[-1]:g} Hz")
    k = below[0]
    share = (db[k] - level) / (db[k] - db[k + 1])
    return float(10 ** (np.log10(f[k]) + share * (np.log10(f[k + 1]) - np.log10(f[k]))))


def first_rise(t, flag, after):
    """First time after 'after' at which a 0/1 flag rises through 1/2, or None."""
    t = measure._vector(t, "time")
    flag = measure._vector(flag, "flag")
    if t.size != flag.size or t.size < 2:
        raise MeasureError("time and flag must have the same length, two samples or more")
    inside = t >= after
    if inside.sum() < 2:
        raise MeasureError(f"no samples after {after:g} s")
    ts, fs = t[inside], flag[inside]
    if fs[0] >= 0.5:
        return float(ts[0])
    try:
        return float(measure.crossings(ts, fs, 0.5, "rise")[0])
    except MeasureError:
        return None


def step_response(errors, start=MEASURED_CYCLES):
    """Peak deviation of a step response from the level before it, and cycles to half of it.

    errors holds the cycles before the step (the last 'start' of them give the level)
    followed by the response. The half point is the first cycle after the peak at which
    the deviation is at most half the peak.
    """
    e = measure._vector(errors, "errors")
    if e.size < start + 4 or start < 1:
        raise MeasureError(f"{e.size} errors are too few for a step response after {start} cycles")
    level = e[:start].mean()
    response = e[start:] - level
    peak = int(np.argmax(np.abs(response)))
    half = np.flatnonzero(np.abs(response[peak:]) <= abs(response[peak]) / 2)
    if half.size == 0:
        raise MeasureError("the step response does not fall to half its peak")
    return float(response[peak]), int(peak + half[0])


# RUNS
# Every run is sized in reference cycles.

# Odd multiples of TONE_BASE only, so that no sum or difference of two tones lands on a
# third. With even tones the detector's small up and down mismatch put products of
# neighbouring tones on top of others and moved single gains by up to 5 %.
TONES = [1e6, 3e6, 5e6, 7e6, 9e6, 11e6, 13e6, 15e6, 19e6, 25e6, 31e6, 41e6, 51e6]
TONE_BASE = 1e6           # every tone has a whole number of periods in 1 / TONE_BASE
TONE_PERIOD_PS = 3.0      # period amplitude of each tone
TONE_SKIP_CYCLES = 180    # onset of the modulation, left out of the fit
SETTLE_CYCLES = 240
STEP_SETTLE_CYCLES = 160


def _simulate(run_dir, name, params, stimulus, controls, cycles, vc_start):
    wave, cost = run(Path(run_dir) / name, params, stimulus, controls, cycles, vc_start)
    costs[name] = cost
    return wave


def _errors(wave, fref):
    t = wave["time"]
    ref = phase_edges(t, wave["v(theta_ref)"])
    n8 = phase_edges(t, wave["v(phase8)"])
    return ref, *tap8_errors(ref, n8, 1.0 / fref)


def settle(run_dir, params, fref, band, vc_start, cycles=SETTLE_CYCLES, name=None):
    """Forced band from vc_start. Returns the settled vc (mean over the last cycles) and its tap8 error."""
    name = name or f"settle{fref / 1e6:g}"
    wave = _simulate(run_dir, name, params, Stimulus(fref), Forced(band), cycles, vc_start)
    _, times, errors = _errors(wave, fref)
    if not measure.is_locked(errors, window=16, error_tol=30e-12, drift_tol=0.1e-12):
        raise MeasureError(f"{name}: band {band} does not settle at {fref / 1e6:g} MHz from vc {vc_start:.3f} V")
    vc = np.interp(times[-MEASURED_CYCLES:], wave["time"], wave["v(vc)"])
    return {"vc": float(vc.mean()), "error": float(errors[-MEASURED_CYCLES:].mean())}


def model_spe(run_dir, params, band, vc, fref=600e6, cycles=SPE_CYCLES, held=MEASURED_CYCLES, name="spe"):
    """The model's static phase error in s: its mean tap8 error over the last held cycles of a
    run in the forced band from vc, which must have settled by then."""
    if not 0 < held < cycles:
        raise MeasureError(f"{held} held cycles do not fit a run of {cycles}")
    wave = _simulate(run_dir, name, params, Stimulus(fref), Forced(band), cycles, vc)
    _, _, errors = _errors(wave, fref)
    if errors.size < held + 16:
        raise MeasureError(f"{name}: {errors.size} cycles are too few for {held} held cycles")
    if not measure.is_locked(errors, window=16, error_tol=30e-12, drift_tol=0.1e-12):
        raise MeasureError(f"{name}: band {band} does not settle at {fref / 1e6:g} MHz from vc {vc:.3f} V")
    return float(errors[-held:].mean())


def model_step(run_dir, params, band, vc, fref=600e6, step=100e-12, cycles=64, before=0, name="step"):
    """tap8 error per cycle around a phase step of the reference, locked in band at vc.

    The reference edges are delayed by step after STEP_SETTLE_CYCLES cycles. Returns
    before + cycles errors in s (t(n8) - t(ref) - T); index 'before' is the first n8 edge
    whose reference edge comes after the step.
    """
    period = 1.0 / fref
    step_at = (STEP_SETTLE_CYCLES + 0.75) * period
    total = STEP_SETTLE_CYCLES + cycles + 4
    wave = _simulate(run_dir, name, params, Stimulus(fref, step=step, step_at=step_at), Forced(band), total, vc)
    _, times, errors = _errors(wave, fref)
    first = int(np.searchsorted(times - period, step_at))
    if first < before or first + cycles > errors.size:
        raise MeasureError(f"{name}: {errors.size} cycles do not hold {before} before and {cycles} after the step")
    return errors[first - before:first + cycles]


SUPPLY_DROP = 0.05
SUPPLY_RAMP = 10e-9


def supply_step(run_dir, params, band, vc, fref=600e6, cycles=120, name="supply_step"):
    """tap8 error per cycle, locked in band from vc, through a supply step of SUPPLY_DROP
    down in SUPPLY_RAMP after STEP_SETTLE_CYCLES. Returns the n8 edges, their errors in s
    and the start of the step."""
    period = 1.0 / fref
    vdd = params["vdd"]
    step_at = STEP_SETTLE_CYCLES * period
    stimulus = Stimulus(fref, vsup=[(0.0, vdd), (step_at, vdd), (step_at + SUPPLY_RAMP, vdd * (1 - SUPPLY_DROP))])
    wave = _simulate(run_dir, name, params, stimulus, Forced(band), STEP_SETTLE_CYCLES + cycles, vc)
    _, times, errors = _errors(wave, fref)
    return times, errors, step_at


def supply_step_peak(times, errors, step_at, window_ps):
    """Largest tap8 error after step_at, and its margin to the sampler's window on its side
    as a share of that window. A positive error is a late n8 edge, which the late window
    catches. Also the mean error over the cycles before the step."""
    times = measure._vector(times, "n8 edges")
    errors = measure._vector(errors, "errors")
    if times.size != errors.size:
        raise MeasureError(f"{times.size} n8 edges and {errors.size} errors")
    before, after = errors[times <= step_at], errors[times > step_at]
    if before.size < MEASURED_CYCLES or after.size < MEASURED_CYCLES:
        raise MeasureError(f"{before.size} cycles before the supply step and {after.size} after, "
                           f"fewer than {MEASURED_CYCLES}")
    peak = float(after[np.argmax(np.abs(after))]) * 1e12
    side, margin = loop.supply_margin_pct(peak, window_ps)
    return {"peak_ps": peak, "side": side, "margin_pct": margin,
            "before_ps": float(before[-MEASURED_CYCLES:].mean()) * 1e12}


def tone_gains(run_dir, params, fref, band, vc, tones=None, name=None):
    """Gain from reference period to line delay at each tone of a phase modulation.

    Every tone changes the period between adjacent edges by TONE_PERIOD_PS. Returns the
    tones in Hz and the ratio of the delay's amplitude to the period's at each.
    """
    name = name or f"bw{fref / 1e6:g}"
    fit_cycles = round(fref / TONE_BASE)
    cycles = TONE_SKIP_CYCLES + fit_cycles + 4
    freqs = np.array([fm for fm in (TONES if tones is None else tones) if fm < fref / 8])
    stimulus = Stimulus(fref, tones=[(fm, TONE_PERIOD_PS * 1e-12) for fm in freqs])
    wave = _simulate(run_dir, name, params, stimulus, Forced(band), cycles, vc)
    check_window(wave, params, fref, TONE_SKIP_CYCLES / fref, name)
    return freqs, gains_of(wave, fref, freqs)


def check_window(wave, params, fref, start, name):
    """Refuse a run whose tap8 error leaves the sampler window or whose vc leaves the outer
    trips after start: the loop was not locked there."""
    t = wave["time"]
    _, times, errors = _errors(wave, fref)
    window = min(params["window_ps"]["early"], params["window_ps"]["late"]) * 1e-12
    late = errors[times >= start]
    vc = wave["v(vc)"][t >= start]
    trips = params["trips_v"]
    if late.size == 0 or np.max(np.abs(late)) >= window:
        raise MeasureError(f"{name}: tap8 error reaches {np.max(np.abs(late)) * 1e12:.1f} ps, "
                           f"outside the {window * 1e12:.1f} ps window")
    if np.any(vc <= trips["low"]) or np.any(vc >= trips["high"]):
        raise MeasureError(f"{name}: vc leaves the outer trips ({vc.min():.3f} to {vc.max():.3f} V)")


def gains_of(wave, fref, freqs):
    """Ratio of line delay to reference period amplitude at each tone, over the fit window."""
    period = 1.0 / fref
    fit_cycles = round(fref / TONE_BASE)
    t = wave["time"]
    ref = phase_edges(t, wave["v(theta_ref)"])
    middle = (ref[1:] + ref[:-1]) / 2
    periods = np.diff(ref)
    start = TONE_SKIP_CYCLES * period
    inside = (middle >= start) & (middle < start + fit_cycles * period)
    if inside.sum() < fit_cycles - 2:
        raise MeasureError(f"{inside.sum()} reference periods in the fit window of {fit_cycles}")
    delay = np.interp(middle, t, wave["v(delay)"]) * 1e-9
    return sine_amplitudes(middle[inside], delay[inside], freqs) / sine_amplitudes(middle[inside], periods[inside], freqs)


def bandwidth(run_dir, params, fref, band, vc, name=None):
    """-3 dB point in Hz of line delay against reference period, with the tones and their gains.

    Where the gain stays above -3 dB at every tone, the bandwidth is at least the highest
    tone, which is returned with above set: it fails an upper limit and meets a lower one,
    as the bandwidth itself would.
    """
    freqs, gains = tone_gains(run_dir, params, fref, band, vc, name=name)
    with np.errstate(divide="ignore", invalid="ignore"):
        above = bool(np.all(20 * np.log10(measure._vector(gains, "gains")) >= -10 * np.log10(2)))
    bw = float(freqs[-1]) if above else minus_3db(freqs, gains)
    return {"bw": bw, "above": above, "freqs": freqs, "gains": gains}


def search(run_dir, params, fref, library, cycles, vc_start=0.0, ctrl_init=0x01, name=None, hold_cycles=0):
    """Logic from reset with the line parked by it, STATUS on the read bus. Returns lock time
    after reset release (None without lock), lock and fail at the end, and the band and vc
    over the last cycles. With hold_cycles the run ends once lock has held that long."""
    name = name or f"search{fref / 1e6:g}"
    logic = Logic(Path(library).resolve(), ctrl_init, idle_address=STATUS)
    wave, cost = run(Path(run_dir) / name, params, Stimulus(fref), logic, cycles, vc_start, hold_cycles,
                     SEARCH_FINE_STEP)
    costs[name] = cost
    return search_figures(wave, params, fref)


def search_figures(wave, params, fref):
    """Lock time after reset release (None without lock), lock and fail at the end, and the
    band and vc over the last cycles of a run from reset."""
    period = 1.0 / fref
    t = wave["time"]
    release = RESET_CYCLES * 8 * period
    lock_at = first_rise(t, wave["v(lock_m)"], release)
    end = t >= t[-1] - MEASURED_CYCLES * period
    trips = params["trips_v"]
    vc = wave["v(vc)"][end]
    band0 = wave["v(band0)"][end] > params["vdd"] / 2
    band1 = wave["v(band1)"][end] > params["vdd"] / 2
    if np.any(band0 != band0[0]) or np.any(band1 != band1[0]):
        raise MeasureError(f"the band still moves in the last {MEASURED_CYCLES} cycles")
    held = bool(np.all(wave["v(lock_m)"][end] > 0.5))
    inside = bool(np.all((vc > trips["low"]) & (vc < trips["high"])))
    one_sided = wave["v(vc_in_low_m)"][-1] > 0.5 or wave["v(vc_in_high_m)"][-1] > 0.5
    return {
        "lock": None if lock_at is None else lock_at - release,
        "locked": int(held and inside and lock_at is not None),
        "fail": int(wave["v(fail_m)"][-1] > 0.5),
        "band": int(band0[0]) + 2 * int(band1[0]),
        "vc": float(vc.mean()),
        "one_sided": int(held and one_sided),
        "status": int(round(float(wave["v(rdata)"][-1]))),
        "end": float(t[-1]),
    }
