import fcntl
import hashlib
import json
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from kotlane import bench
from kotlane.measure import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "fit"

BANDS = 4
LINE_VC = (0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.45)
PUMP_VC = tuple(round(0.4 + 0.1 * k, 1) for k in range(12))   # must match the pump deck's dc sweep
TARGET_PS = 208.0         # cell delay at the 600 MHz lock point
SLOW_TARGET_PS = 417.0    # and at the 300 MHz one
TMAX_TABLE = 10e-12       # band 0 time step limit of the band tables, within 0.2 % of a 5 ps step
# The drift runs compare edges a few tenths of a percent apart. Against 2 ps, a 4 ps limit
# moved the supply term by 1e-4 %/% and the temperature term by 3 % at tt.
TMAX_DRIFT = 4e-12
SUPPLY_STEP = 0.01        # must match the line deck
COOLER_K = 10.0           # must match the line deck
BIAS_STEP_V = 0.1         # vc step across the lock point, about the vc change of a 100 ps phase step
BIAS_T_STEP = 2.01e-9     # middle of the deck's step edge
BIAS_SETTLE = 0.02        # largest share of the step left over the last fifth of the run
INNER_PAIR_MISSING = "missing: vc_mon has no inner pair"

# MONITOR PORTS
# Bench net of every monitor port, and for each flag the names of its trip and release.
# Low flags assert as vc falls, high flags as vc rises.
MONITOR_NETS = {"vc": "vc", "vc_low": "vc_low", "vc_high": "vc_high", "vc_in_low": "vc_in_low",
                "vc_in_high": "vc_in_high", "ibias": "imon", "vdd": "vdd", "vss": "0"}
FLAGS = {
    "vc_low": ("low", "low_release", "falling"),
    "vc_high": ("high", "high_release", "rising"),
    "vc_in_low": ("in_low", "in_low_release", "falling"),
    "vc_in_high": ("in_high", "in_high_release", "rising"),
}


# NGSPICE OUTPUT

def read_figures(text, names, source):
    """Values of 'name = number' lines, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{source}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{source}: {name} is not a number ({value})") from None
        if not math.isfinite(number):
            raise MeasureError(f"{source}: {name} is not finite ({value})")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return found


def subckt_ports(text, name):
    """Port names of a subcircuit definition, continuation lines included."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise MeasureError(f"no .subckt {name} in the netlist")


# LINE

def vc_text(vc):
    return f"{vc:.3f}"


def vc_name(vc):
    """0.55 -> 0v55, 1.0 -> 1v0, for figure names."""
    text = f"{vc:.3f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "v")


def edge_delay(t, n0, n8, level):
    """Time from the first rising n0 edge to the n8 edge that it causes."""
    n0 = np.asarray(n0, dtype=float)
    n8 = np.asarray(n8, dtype=float)
    if n0.size == 0 or n8.size == 0:
        raise MeasureError("no samples")
    if n0[0] >= level or n8[0] >= level:
        raise MeasureError("n0 or n8 does not start low, so the DC state is not the one expected")
    start = crossings(t, n0, level, "rise")[0]
    arrival = crossings(t, n8, level, "rise")[0]
    if arrival <= start:
        raise MeasureError(f"n8 rises at {arrival:g} s, before the n0 edge at {start:g} s")
    return float(arrival - start)


def cell_delay_ps(path, level):
    wave = read_wrdata(path)
    for column in ("v(n0)", "v(n8)"):
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
    try:
        return edge_delay(wave["time"], wave["v(n0)"], wave["v(n8)"], level) / 8 * 1e12
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def log_delay_at(vc_points, cell_ps, vc):
    """Cell delay at vc, interpolated linearly in log(delay) between table points."""
    x = np.asarray(vc_points, dtype=float)
    y = np.asarray(cell_ps, dtype=float)
    if x.size < 2 or x.shape != y.shape:
        raise MeasureError("a band table needs at least two points of vc and delay")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"band table vc is not increasing: {x.tolist()}")
    if np.any(y <= 0):
        raise MeasureError(f"band table holds a delay that is not positive: {y.tolist()}")
    if not x[0] <= vc <= x[-1]:
        raise MeasureError(f"vc {vc:g} V lies outside the band table ({x[0]:g} to {x[-1]:g} V)")
    return float(np.exp(np.interp(vc, x, np.log(y))))


def lock_point(bands, window, target_ps):
    """Fastest band that reaches target_ps inside the vc window, and the vc that gives it."""
    low, high = window
    if not low < high:
        raise MeasureError(f"empty vc window {low:g} to {high:g} V")
    for index, band in enumerate(bands):
        slow = log_delay_at(band["vc"], band["cell_ps"], low)
        fast = log_delay_at(band["vc"], band["cell_ps"], high)
        if not fast <= target_ps <= slow:
            continue
        inside = [vc for vc in band["vc"] if low < vc < high]
        x = np.array([low] + inside + [high])
        y = np.log([log_delay_at(band["vc"], band["cell_ps"], vc) for vc in x])
        if np.any(np.diff(y) >= 0):
            raise MeasureError(f"band {index} delay does not fall as vc rises inside the window")
        vc = float(np.interp(-math.log(target_ps), -y, x))
        return index, vc
    raise MeasureError(f"no band reaches {target_ps:g} ps between {low:g} and {high:g} V")


def relative_gain(band, vc, step=0.025):
    """(1/D) dD/dvc in 1/V at vc, from the band's log-linear table, as a positive number."""
    low = log_delay_at(band["vc"], band["cell_ps"], max(vc - step, band["vc"][0]))
    high = log_delay_at(band["vc"], band["cell_ps"], min(vc + step, band["vc"][-1]))
    span = min(vc + step, band["vc"][-1]) - max(vc - step, band["vc"][0])
    if not span > 0:
        raise MeasureError(f"no vc span around {vc:g} V in the band table")
    return round(math.log(low / high) / span, 4)


def drift(nominal_ps, supply_ps, cold_ps):
    """Supply sensitivity in %/% and temperature coefficient in ppm/K from three delays."""
    for name, value in (("nominal", nominal_ps), ("supply", supply_ps), ("cold", cold_ps)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} delay {value!r} is not a positive number")
    supply = (supply_ps / nominal_ps - 1) * 100 / (SUPPLY_STEP * 100)
    tc = (cold_ps / nominal_ps - 1) * 1e6 / -COOLER_K
    return supply, tc


# BIAS POLE

def normalised_step(t, x, t_step):
    """Share of the final change reached at each sample, checked to have settled."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if not t[0] < t_step < t[-1]:
        raise MeasureError(f"step time {t_step:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    start = np.interp(t_step, t, x)
    span = t[-1] - t_step
    final = np.mean(x[t >= t[-1] - span / 10])
    change = final - start
    if abs(change) < 1e-6:
        raise MeasureError(f"the node moved by only {change:g} V")
    share = (x - start) / change
    tail = share[t >= t[-1] - span / 5]
    if np.max(np.abs(tail - 1)) > BIAS_SETTLE:
        raise MeasureError(f"not settled: the last fifth of the run is {np.max(np.abs(tail - 1)):.3f} of the step away")
    return share


def time_constant(t, share, t_step):
    """First-order time constant: time from the step to 1 - 1/e of the final change."""
    t = np.asarray(t, dtype=float)
    share = np.asarray(share, dtype=float)
    after = t >= t_step
    if after.sum() < 2:
        raise MeasureError("no samples after the step")
    reached = crossings(t[after], share[after], 1 - math.exp(-1), "rise")[0]
    return float(reached - t_step)


def bias_tau(t, vcn, vcp, t_step):
    """Time constants of vcn, vcp and of their mean response, in seconds.

    vcp sets the PMOS stage and vcn the NMOS stage of each cell, and both carry the same
    current, so the delay follows the mean of their normalised responses.
    """
    share_n = normalised_step(t, vcn, t_step)
    share_p = normalised_step(t, vcp, t_step)
    return (time_constant(t, (share_n + share_p) / 2, t_step),
            time_constant(t, share_n, t_step), time_constant(t, share_p, t_step))


# DETECTOR

def pulse_after(t, clock, output, level):
    """Delay and width of the output pulse after each clock edge whose pulse completes."""
    edges = crossings(t, clock, level, "rise")
    rises = crossings(t, output, level, "rise")
    falls = crossings(t, output, level, "fall")
    found = []
    for k, edge in enumerate(edges):
        limit = edges[k + 1] if k + 1 < len(edges) else t[-1]
        rise = rises[(rises > edge) & (rises < limit)]
        if rise.size == 0:
            continue
        fall = falls[(falls > rise[0]) & (falls < limit)]
        if fall.size == 0:
            continue
        found.append((float(edge), float(rise[0] - edge), float(fall[0] - rise[0])))
    if not found:
        raise MeasureError("no complete output pulse after a clock edge")
    return found


def detector_timing(t, ref, fb, up, dn, level):
    """Reset pulse (the wider of up and dn) and clock to output delay on the last complete cycle."""
    try:
        up_pulses = pulse_after(t, ref, up, level)
    except MeasureError as error:
        raise MeasureError(f"up: {error}") from None
    try:
        dn_pulses = pulse_after(t, fb, dn, level)
    except MeasureError as error:
        raise MeasureError(f"dn: {error}") from None
    up_edge, up_delay, up_width = up_pulses[-1]
    dn_edge, dn_delay, dn_width = dn_pulses[-1]
    if abs(up_edge - dn_edge) > max(up_width, dn_width):
        raise MeasureError(f"last complete up and dn pulses follow different edges ({up_edge:g} and {dn_edge:g} s)")
    return {
        "pulse_ps": max(up_width, dn_width) * 1e12,
        "pulse_up_ps": up_width * 1e12,
        "pulse_dn_ps": dn_width * 1e12,
        "delay_ps": (up_delay + dn_delay) / 2 * 1e12,
        "delay_up_ps": up_delay * 1e12,
        "delay_dn_ps": dn_delay * 1e12,
    }


# MONITOR

def trip_points(t, vc, flags, level):
    """vc at which each flag asserts and releases over one rise and fall of vc."""
    t = np.asarray(t, dtype=float)
    vc = np.asarray(vc, dtype=float)
    peak = t[int(np.argmax(vc))]
    if not t[0] < peak < t[-1]:
        raise MeasureError("vc does not rise and fall back within the run")
    trips = {}
    for net, wave in flags.items():
        if net not in FLAGS:
            raise MeasureError(f"unknown monitor flag {net}")
        trip, release, direction = FLAGS[net]
        try:
            rises = crossings(t, wave, level, "rise")
            falls = crossings(t, wave, level, "fall")
        except MeasureError as error:
            raise MeasureError(f"{net}: {error}") from None
        if rises.size != 1 or falls.size != 1:
            raise MeasureError(f"{net} switches {rises.size + falls.size} times, not twice")
        asserted_rising = rises[0] < peak
        if asserted_rising != (direction == "rising"):
            raise MeasureError(f"{net} asserts while vc is {'rising' if asserted_rising else 'falling'}")
        trips[trip] = float(np.interp(rises[0], t, vc))
        trips[release] = float(np.interp(falls[0], t, vc))
    return trips


def monitor_lines(ports):
    """Instance, flag loads and saved vectors of the monitor deck for its port list."""
    unknown = [port for port in ports if port not in MONITOR_NETS]
    if unknown:
        raise MeasureError(f"vc_mon has ports that the fit does not know: {unknown}")
    for port in ("vc", "vc_low", "vc_high", "ibias", "vdd", "vss"):
        if port not in ports:
            raise MeasureError(f"vc_mon has no port {port}")
    flags = [port for port in ports if port in FLAGS]
    instance = "Xmon " + " ".join(MONITOR_NETS[port] for port in ports) + " vc_mon\n"
    loads = "".join(f"Xload_{flag} 0 {flag} 0 0 vdd vdd q_{flag} sky130_fd_sc_hd__dfxtp_1\n" for flag in flags)
    return instance + loads, flags


# PUMP

def pump_table(path):
    wave = read_wrdata(path)
    for column in ("vc", "up_a", "dn_a"):
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
    if wave["vc"].shape != (len(PUMP_VC),) or np.max(np.abs(wave["vc"] - PUMP_VC)) > 1e-6:
        raise MeasureError(f"{path}: vc points {wave['vc'].tolist()} are not {list(PUMP_VC)}")
    up = wave["up_a"] * 1e6
    dn = wave["dn_a"] * 1e6
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError(f"{path}: a held pump current is not positive (sign or hold broken)")
    return {"vc": list(PUMP_VC), "up_ua": [round(float(x), 3) for x in up], "dn_ua": [round(float(x), 3) for x in dn]}


# RUNS

class Runner:
    """Writes and simulates the fit decks in one folder and books the CPU time of each part."""

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir)
        self.costs = {}

    @staticmethod
    def compose(template, values=None, replace=None):
        path = DECKS / template
        text = path.read_text()
        if values:
            text = bench.set_params(text, values, path.name)
        for old, new in (replace or {}).items():
            if text.count(old) != 1:
                raise MeasureError(f"{path.name}: no single '{old.strip()}' to replace")
            text = text.replace(old, new)
        return text

    def run(self, part, template, values=None, replace=None, includes=0):
        text = self.compose(template, values, replace)
        deck = bench.write_run_deck(self.run_dir, f"{part}.sp", text, includes, template)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            bench.simulate(self.run_dir, deck, f"{part}.log")
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.costs[part] = self.costs.get(part, 0.0) + used
        return (self.run_dir / f"{part}.log").read_text()


def line_table(runner, vdd):
    controls = " ".join(vc_text(vc) for vc in reversed(LINE_VC))
    runner.run("line", "line.sp", {"tmax": TMAX_TABLE}, {
        "foreach band 0\n": f"foreach band {' '.join(str(band) for band in range(BANDS))}\n",
        "foreach control 0.9\n": f"foreach control {controls}\n",
    }, includes=1)
    bands = []
    for band in range(BANDS):
        delays = [cell_delay_ps(runner.run_dir / f"line_nominal_b{band}_{vc_text(vc)}.txt", vdd / 2)
                  for vc in LINE_VC]
        bands.append({"vc": list(LINE_VC), "cell_ps": [round(delay, 3) for delay in delays]})
    return bands


def line_drift(runner, vdd, band, vc, part="drift"):
    control = vc_text(vc)
    runner.run(part, "line.sp", {"tmax": TMAX_DRIFT}, {
        "foreach case nominal\n": "foreach case nominal supply_high cold\n",
        "foreach band 0\n": f"foreach band {band}\n",
        "foreach control 0.9\n": f"foreach control {control}\n",
    }, includes=1)
    delay = {}
    for case, supply in (("nominal", vdd), ("supply_high", vdd * (1 + SUPPLY_STEP)), ("cold", vdd)):
        delay[case] = cell_delay_ps(runner.run_dir / f"line_{case}_b{band}_{control}.txt", supply / 2)
    return delay


def bias_step(runner, vc):
    start = round(vc - BIAS_STEP_V / 2, 3)
    runner.run("bias", "bias.sp", {"vstart": start, "vstep": BIAS_STEP_V}, includes=1)
    wave = read_wrdata(runner.run_dir / "bias.txt")
    for column in ("v(vcn)", "v(vcp)"):
        if column not in wave:
            raise MeasureError(f"bias.txt: no column {column}")
    return start, bias_tau(wave["time"], wave["v(vcn)"], wave["v(vcp)"], BIAS_T_STEP)


def monitor_trips(runner, vdd):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if "vc_mon" not in bench.netlist_blocks(netlist):
        netlist = (ROOT / "spice" / "vc_mon.spice").read_text()
    ports = subckt_ports(netlist, "vc_mon")
    lines, flags = monitor_lines(ports)
    nets = ["vc"] + flags
    runner.run("monitor", "monitor.sp", includes=2, replace={
        "Xmon vc vc_low vc_high vc_in_low vc_in_high imon vdd 0 vc_mon\n": lines,
        "save vc vc_low vc_high vc_in_low vc_in_high\n": f"save {' '.join(nets)}\n",
        "wrdata monitor.txt v(vc) v(vc_low) v(vc_high) v(vc_in_low) v(vc_in_high)\n":
            f"wrdata monitor.txt {' '.join(f'v({net})' for net in nets)}\n",
    })
    wave = read_wrdata(runner.run_dir / "monitor.txt")
    trips = trip_points(wave["time"], wave["v(vc)"], {flag: wave[f"v({flag})"] for flag in flags}, vdd / 2)
    for flag in ("vc_in_low", "vc_in_high"):
        if flag not in flags:
            trip, release, _ = FLAGS[flag]
            trips[trip] = trips[release] = INNER_PAIR_MISSING
    return {name: trips[name] for name in ("low", "low_release", "high", "high_release",
                                           "in_low", "in_low_release", "in_high", "in_high_release")}


def detector(runner, vdd):
    runner.run("detector", "detector.sp")
    wave = read_wrdata(runner.run_dir / "detector.txt")
    return detector_timing(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(up)"], wave["v(dn)"], vdd / 2)


def window(runner):
    text = runner.run("window", "window.sp")
    found = read_figures(text, ["window_early_ps", "window_late_ps"], "window.log")
    return {"early": round(found["window_early_ps"], 2), "late": round(found["window_late_ps"], 2)}


def loop_cap(runner):
    text = runner.run("cap", "cap.sp")
    value = read_figures(text, ["cap_f"], "cap.log")["cap_f"]
    if not 1e-15 < value < 1e-9:
        raise MeasureError(f"loop capacitor {value:g} F is not a capacitor of this loop")
    return value


# FIT

def blocks(run_dir, corner):
    """The corner's block measurements that every loop bench needs, without the drift runs.
    Returns params, details and the CPU seconds of each part."""
    run_dir = Path(run_dir)
    vdd = float(corner["vdd"])
    runner = Runner(run_dir)
    details = {}

    trips = monitor_trips(runner, vdd)
    bands = line_table(runner, vdd)
    band, vc = lock_point(bands, (trips["low"], trips["high_release"]), TARGET_PS)
    vc = round(vc, 3)
    details.update(drift_band=band, drift_vc_v=vc)

    bias_vc, (tau, tau_n, tau_p) = bias_step(runner, vc)
    details.update(bias_vc_start_v=bias_vc, bias_tau_n_ns=tau_n * 1e9, bias_tau_p_ns=tau_p * 1e9)

    runner.run("pump", "pump.sp")
    pump = pump_table(run_dir / "pump.txt")
    timing = detector(runner, vdd)
    details.update(pulse_up_ps=timing["pulse_up_ps"], pulse_dn_ps=timing["pulse_dn_ps"],
                   detector_delay_up_ps=timing["delay_up_ps"], detector_delay_dn_ps=timing["delay_dn_ps"])

    params = {
        "corner": corner["name"],
        "vdd": vdd,
        "temp": float(corner["temp"]),
        "bands": bands,
        "bias_tau_ns": round(tau * 1e9, 4),
        "pump": pump,
        "pulse_ps": round(timing["pulse_ps"], 2),
        "detector_delay_ps": round(timing["delay_ps"], 2),
        "trips_v": {name: value if isinstance(value, str) else round(value, 4) for name, value in trips.items()},
        "window_ps": window(runner),
        "cap_f": loop_cap(runner),
        "supply_pct_per_pct": 0.0,
        "tc_ppm_per_k": 0.0,
    }
    return {"params": params, "details": details, "cpu_s": runner.costs}


# SHARED MEASUREMENTS
# The model, loop and bandwidth benches run at the same corner on the same blocks, so the
# first to start measures them and the others wait for its result under a file lock. The
# key covers every input of the measurement, so a changed block, deck or fit starts anew.

STORE = ROOT / "build" / "fit_store"
STORE_SOURCES = ("kotlane/*.py", "benches/fit/*.sp")


def netlist_text(path):
    """A netlist without its comment lines, which name the bench that wrote it."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.startswith("*"))


def store_key(corner):
    digest = hashlib.sha256()
    digest.update(json.dumps(corner, sort_keys=True).encode())
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        digest.update(netlist_text(os.environ[variable]).encode())
    for pattern in STORE_SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(path.name.encode() + path.read_bytes())
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise MeasureError("ngspice is not on PATH")
    status = os.stat(simulator)
    digest.update(f"{simulator} {status.st_size} {status.st_mtime_ns}".encode())
    return f"{corner['name']}-{digest.hexdigest()[:20]}"


def shared_blocks(run_dir, corner, store=None):
    """blocks() of the corner, measured here or taken from the bench that measured it.
    The record's 'measured_in' names the run folder that ran the decks."""
    store = Path(store or STORE)
    store.mkdir(parents=True, exist_ok=True)
    key = store_key(corner)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        path = store / f"{key}.json"
        if path.is_file():
            try:
                record = json.loads(path.read_text())
                return {**record, "reused": True}
            except json.JSONDecodeError as error:
                raise MeasureError(f"{path}: stored block measurements cannot be read ({error})") from None
        record = {**blocks(run_dir, corner), "measured_in": str(Path(run_dir).resolve())}
        partial = path.with_suffix(".part")
        partial.write_text(json.dumps(record, indent=2) + "\n")
        partial.replace(path)
    return {**record, "reused": False}


def measure(run_dir, corner, drift_runs=True, store=None):
    """Block parameters of the loop model at one corner, also written to run_dir/params.json.

    corner holds the corner's name, vdd and temp. The decks include $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST, which carry the corner's models and the blocks. fit_details.json
    books only the CPU time spent in this run folder.
    """
    run_dir = Path(run_dir)
    vdd = float(corner["vdd"])
    record = shared_blocks(run_dir, corner, store)
    params, details = record["params"], dict(record["details"])
    costs = {} if record["reused"] else dict(record["cpu_s"])
    details["blocks_reused"] = int(record["reused"])

    # Without the drift runs the model has no supply or temperature terms, which suits a
    # run that ramps neither.
    if drift_runs:
        runner = Runner(run_dir)
        bands, trips = params["bands"], params["trips_v"]
        band, vc = details["drift_band"], details["drift_vc_v"]
        delay = line_drift(runner, vdd, band, vc)
        supply, tc = drift(delay["nominal"], delay["supply_high"], delay["cold"])
        params.update(supply_pct_per_pct=round(supply, 4), tc_ppm_per_k=round(tc, 2))
        details.update(drift_cell_ps=delay["nominal"], gain208_per_v=relative_gain(bands[band], vc))

        # The 300 MHz lock point has its own drift, for the line's rows there.
        slow_band, slow_vc = lock_point(bands, (trips["low"], trips["high_release"]), SLOW_TARGET_PS)
        slow_vc = round(slow_vc, 3)
        slow = line_drift(runner, vdd, slow_band, slow_vc, part="drift417")
        slow_supply, slow_tc = drift(slow["nominal"], slow["supply_high"], slow["cold"])
        details.update(drift417_band=slow_band, drift417_vc_v=slow_vc, drift417_cell_ps=slow["nominal"],
                       supply417_pct_per_pct=round(slow_supply, 4), tc417_ppm_per_k=round(slow_tc, 2),
                       gain417_per_v=relative_gain(bands[slow_band], slow_vc))
        costs.update(runner.costs)

    (run_dir / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    record = {"details": details, "cpu_s": costs, "measured_in": record["measured_in"]}
    (run_dir / "fit_details.json").write_text(json.dumps(record, indent=2) + "\n")
    return params


def figures(params, details=None):
    """Figures of a parameter dict and its details, by printed name."""
    values = {}
    for k, band in enumerate(params["bands"]):
        for vc, delay in zip(band["vc"], band["cell_ps"]):
            values[f"fit_band{k}_ps_at_{vc_name(vc)}"] = delay
    values["fit_bias_tau_ns"] = params["bias_tau_ns"]
    for vc, up, dn in zip(params["pump"]["vc"], params["pump"]["up_ua"], params["pump"]["dn_ua"]):
        values[f"fit_icp_up_ua_at_{vc_name(vc)}"] = up
        values[f"fit_icp_dn_ua_at_{vc_name(vc)}"] = dn
    values["fit_pulse_ps"] = params["pulse_ps"]
    values["fit_detector_delay_ps"] = params["detector_delay_ps"]
    for name, value in params["trips_v"].items():
        values[f"fit_trip_{name}_v"] = value
    values["fit_window_early_ps"] = params["window_ps"]["early"]
    values["fit_window_late_ps"] = params["window_ps"]["late"]
    values["fit_cap_pf"] = params["cap_f"] * 1e12
    values["fit_supply_pct_per_pct"] = params["supply_pct_per_pct"]
    values["fit_tc_ppm_per_k"] = params["tc_ppm_per_k"]
    for name, value in (details or {}).items():
        values[f"fit_{name}"] = value
    return values


def placeholders(params):
    """Names of values that are not finite numbers."""
    return [name for name, value in figures(params).items()
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)]


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "temp": float(os.environ["SIGNOFF_TEMP"])}
    params = measure(run_dir, corner)
    record = json.loads((run_dir / "fit_details.json").read_text())
    for name, value in figures(params, record["details"]).items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
    costs = record["cpu_s"]
    for part, seconds in costs.items():
        print(f"cost_{part}_s = {seconds:.1f}")
    print(f"cost_total_s = {sum(costs.values()):.1f}")
    missing = placeholders(params)
    if missing:
        print(f"fit: not measured: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
