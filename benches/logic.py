import copy
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from kotlane import bench, model
from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic_tb.sv"
WATCHDOG_BENCH = ROOT / "benches" / "watchdog_tb.sv"
RTL = ROOT / "rtl"
PARAMS = ROOT / "model" / "params_tt.json"

MHZ = 1e6
FREQUENCY_TAU = 1e-9      # settling of the reference frequency after a select change
DRIFT_PERIOD = 4e-6       # one triangle of supply and temperature, 450 cfg_clk cycles at 100 MHz
DRIFT_SUPPLY = 0.05
DRIFT_TEMP = 40.0
ABOVE_MARGIN = 0.05       # V above the high trip for the above-range reference
ABOVE_LIMIT = 1500 * MHZ
BELOW_SHARE = 0.8         # below-range reference against the one at band 3's low trip
# The band-edge case moves both inner trips inwards by at least this much, about two sigma
# of the low trip's mismatch (9.4 mV). Where the typical tables leave no gap with room at
# that, the trips are moved further, by the least whole millivolt that opens one.
TRIP_MISMATCH = 0.020
EDGE_ROOM = 0.010         # V between each band's lock point and its moved inner trip
EDGE_SHIFT_LIMIT = 0.200

# Reference frequency of each select code of the bench; codes 1 and 5 to 9 are set from the fit
SELECT = {0: 0.0, 2: 300 * MHZ, 3: 450 * MHZ, 4: 600 * MHZ}
BELOW_CODE = 1
ABOVE_CODE = 5
EDGE_CODE = 6
RELOCK_CODE = 7
FORCED_CODE = 8
HARMONIC_CODE = 9
RELOCK_SHARE = 0.95       # relock reference against the one at the 600 MHz band's low trip
SELECT_BITS = 4

# Skew of every synchroniser in the benches (see rtl/sync.sv)
DEFINES = ["KOTLANE_SYNC_SKEW"]


@dataclass(frozen=True)
class Case:
    name: str
    number: int            # case pins of the bench
    cfg_mhz: float
    stop_cfg_cycles: int   # simulation limit; the bench ends the run earlier when done
    fastest: int           # select code of the highest reference of the case, sets the time step
    band_at: int | None = None   # select code whose band the search rules give for the bench to check
    edge: bool = False     # band-edge reference, with the inner trips moved inwards


CASES = (
    Case("lock_300", 0, 100, 800, 2, 2),
    Case("lock_450", 1, 100, 800, 3, 3),
    Case("lock_600", 2, 100, 800, 4, 4),
    Case("below_range", 3, 200, 8000, BELOW_CODE),
    Case("above_range", 4, 100, 800, ABOVE_CODE),
    Case("reference_stop", 5, 100, 2200, 4, 4),
    Case("step_300_600", 6, 100, 1200, 4, 4),
    Case("forced_2t", 7, 100, 2000, HARMONIC_CODE),
    Case("restarts", 8, 200, 30000, 2, 2),
    Case("band_edge", 9, 100, 800, EDGE_CODE, EDGE_CODE, edge=True),
    Case("ctrl_writes", 10, 200, 12000, 3),
    Case("drift_300", 11, 100, 1200, 2, 2),
    Case("drift_600", 12, 100, 1200, 4, 4),
    Case("vc_low_late", 13, 100, 600, 4, 4),
    Case("relock_low", 14, 100, 1000, 4, 4),
)

# Watchdog cases on the RTL alone: cfg_clk in MHz and whether the reference stops
WATCHDOG_CASES = (("watchdog_10_running", 10, 0), ("watchdog_10_stopped", 10, 1),
                  ("watchdog_200_running", 200, 0), ("watchdog_200_stopped", 200, 1))


class LogicError(Exception):
    pass


# LOG

@dataclass
class Verdict:
    passed: bool
    reason: str = ""
    notes: dict = field(default_factory=dict)


VERDICT = re.compile(r"case (\w+) (pass|fail: (\S.*))")
NOTE = re.compile(r"case (\w+) (\w+) = (-?\d+)")


def parse_log(text, name):
    """The verdict of one case from its run's output; only lines starting with 'case ' are read."""
    verdict, notes = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("case "):
            continue
        note = NOTE.fullmatch(line)
        match = VERDICT.fullmatch(line)
        found = note.group(1) if note else match.group(1) if match else None
        if found is None:
            raise LogicError(f"{name}: line {number} not understood: {line!r}")
        if found != name:
            raise LogicError(f"{name}: line {number} is from case {found}")
        if verdict is not None:
            raise LogicError(f"{name}: line {number} follows the verdict: {line!r}")
        if note:
            if note.group(2) in notes:
                raise LogicError(f"{name}: {note.group(2)} given twice")
            notes[note.group(2)] = int(note.group(3))
        else:
            verdict = Verdict(match.group(2) == "pass", match.group(3) or "", notes)
    if verdict is None:
        raise LogicError(f"{name}: the run printed no verdict")
    return verdict


# DECK PIECES

def num(value):
    return f"{float(value):.12g}"


@dataclass
class Reference:
    """Reference phase as the integral of the frequency that the bench selects, with drift.

    The line takes the reference phase as it is, without the one-period lag of the model's
    own stimulus, which matters for phase steps only.
    """
    select: dict
    fref: float             # sets the time step and the stop in cycles

    def text(self, vdd):
        codes = sorted(self.select)
        points = []
        for code in codes:
            ghz = num(self.select[code] / 1e9)
            points += [f"{num(code - 0.4)}, {ghz}", f"{num(code + 0.4)}, {ghz}"]
        bits = [f"sel{bit}" for bit in range(SELECT_BITS)]
        weighted = " + ".join(f"{1 << bit}*v({name}_a)" for bit, name in enumerate(bits))
        triangle = "pwl(v(drift_phase), 0, 0, 0.25, 1, 0.75, -1, 1, 0)"
        return "\n".join([
            "* REFERENCE",
            ".model select_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)",
            f"aselect [{' '.join(bits)} drift] [{' '.join(bit + '_a' for bit in bits)} drift_a] select_dac",
            f"bfreq_set freq_set 0 v={{pwl({weighted}, {', '.join(points)})}}",
            "rfreq freq_set freq_slow 1k",
            f"cfreq freq_slow 0 {num(FREQUENCY_TAU / 1e3)}",
            "* Below 0.1 MHz the reference is stopped outright, so that no model keeps bounding",
            "* its step at a held edge.",
            "bfreq freq_ref 0 v={v(freq_slow) > 1e-4 ? v(freq_slow) : 0}",
            "* The phase in cycles charges 1 nF with the frequency in GHz as amperes.",
            "btheta 0 theta_ref i={v(freq_ref)}",
            "ctheta theta_ref 0 1n",
            "vtheta_line theta_line theta_ref 0",
            "vfreq_line freq_line freq_ref 0",
            ".ic v(theta_ref)=0 v(freq_slow)=0 v(drift_phase)=0",
            "* SUPPLY AND TEMPERATURE",
            "* One triangle, 0 to high to low to 0, while the bench enables drift.",
            f"bdrift 0 drift_phase i={{{num(1e-9 / DRIFT_PERIOD)}*v(drift_a)*(1 - u(v(drift_phase) - 1))}}",
            "cdrift drift_phase 0 1n",
            f"bvsup vsup 0 v={{{num(vdd)}*(1 + {num(DRIFT_SUPPLY)}*{triangle})}}",
            f"bdtemp dtemp 0 v={{{num(DRIFT_TEMP)}*{triangle}}}",
        ]) + "\n"


@dataclass
class BenchPins:
    """The bench through d_cosim, with its register clock and case pins."""
    library: Path
    number: int
    band: int
    cfg_hz: float

    def text(self, vdd, period):
        half = 0.5 / self.cfg_hz
        # d_cosim takes each vector most significant bit first.
        pins = [(self.band >> 1) & 1, self.band & 1] + [(self.number >> bit) & 1 for bit in (3, 2, 1, 0)]
        din = ["one" if pin else "zero" for pin in pins] + [
            "vc_in_high", "vc_in_low", "vc_high", "vc_low", "order_ok", "late", "early", "cfg_clk", "clk_ctl"]
        selects = [f"sel{bit}" for bit in reversed(range(SELECT_BITS))]
        dout = ["pass", "done", "drift", *selects, "fail", "lock", "pd_en_a", "park", "band1_d", "band0_d"]
        return "\n".join([
            "* LOGIC BENCH",
            f".model logic_bench d_cosim simulation=\"{self.library}\" delay=1p",
            f"abench [{' '.join(din)}]",
            f"+ [{' '.join(dout)}] logic_bench",
            ".model pin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
            "apins [band0_d band1_d] [band0 band1] pin_dac",
            "apark [park] [park_a] switch_dac",
            "adone [done pass] [done_a pass_a] switch_dac",
            "* REGISTER CLOCK",
            f"vcfg_clk cfg_clk_a 0 pulse(0 {num(vdd)} 0 10p 10p {num(half - 10e-12)} {num(2 * half)})",
            "acfg_clk [cfg_clk_a] [cfg_clk] clock_adc",
        ]) + "\n"


def above_range_frequency(params):
    """750 MHz, or the first 50 MHz step above it that band 0 holds only above the high trip."""
    fit = model.fit_bands(params)[0]
    limit = params["trips_v"]["high"] + ABOVE_MARGIN
    f = 750 * MHZ
    while f <= ABOVE_LIMIT:
        vc = fit.lock_vc(1.0 / f, params["vdd"])
        if vc is None and fit.line_delay(params["vdd"]) > 1.0 / f or vc is not None and vc > limit:
            return f
        f += 50 * MHZ
    raise LogicError(f"band 0 reaches every reference up to {ABOVE_LIMIT / MHZ:g} MHz below the high trip")


def kept_band(params, fref):
    """Band that the model's search rules keep."""
    return model.search_band(params, fref).band


def narrowed(params, shift):
    """Parameters with both inner trips and their releases moved inwards by shift."""
    result = copy.deepcopy(params)
    trips = result["trips_v"]
    for key in ("in_low", "in_low_release"):
        trips[key] += shift
    for key in ("in_high", "in_high_release"):
        trips[key] -= shift
    return result


def relock_reference(params):
    """A reference 5 % under the one at which the band kept at 600 MHz meets its low trip,
    so a step to it from a lock at 600 MHz pulls vc under that trip, and the next slower
    band holds it inside the outer trips."""
    fits = model.fit_bands(params)
    trips = params["trips_v"]
    band = kept_band(params, 600 * MHZ)
    if band == len(fits) - 1:
        raise LogicError("600 MHz is kept in band 3, which has no slower band to relock in")
    fref = RELOCK_SHARE / float(fits[band].line_delay(trips["low"]))
    vc = fits[band + 1].lock_vc(1.0 / fref, params["vdd"])
    if vc is None or not trips["low"] < vc < trips["high"]:
        raise LogicError(f"band {band + 1} does not hold {fref / MHZ:.1f} MHz inside the outer trips")
    return fref


def below_reference(params):
    """A reference 20 % under the one that band 3 holds at its low trip, which the search must fail."""
    fits = model.fit_bands(params)
    fref = BELOW_SHARE / float(fits[-1].line_delay(params["trips_v"]["low"]))
    try:
        choice = model.search_band(params, fref)
    except MeasureError as error:
        if "below the range" in str(error):
            return fref
        raise LogicError(f"{fref / MHZ:.1f} MHz: {error}") from None
    raise LogicError(f"the search rules keep {fref / MHZ:.1f} MHz in band {choice.band} at {choice.vc:.3f} V")


def forced_reference(params):
    """Middle of the part of band 3's inner range that band 2's inner range does not reach.

    The search keeps it in band 3 with margin on both sides, so forcing band 3 there keeps vc
    and a step to twice the reference leaves the line at 2T.
    """
    fits = model.fit_bands(params)
    trips = params["trips_v"]
    slow_end = 1.0 / float(fits[-1].line_delay(trips["in_low"]))
    fast_end = min(1.0 / float(fits[-1].line_delay(trips["in_high"])),
                   1.0 / float(fits[-2].line_delay(trips["in_low"])))
    if fast_end <= slow_end:
        raise LogicError("band 2's inner range covers band 3's")
    fref = (slow_end * fast_end) ** 0.5
    choice = model.search_band(params, fref)
    if choice.band != len(fits) - 1 or choice.one_sided:
        raise LogicError(f"the search rules keep {fref / MHZ:.1f} MHz in band {choice.band}"
                         f"{' with margin_low' if choice.one_sided else ''}, not in band 3")
    return fref


def edge_gaps(params):
    """(room in V, gap ratio, middle reference, slower band) of each gap between one band's
    inner range and the next slower band's. The room is the least distance from either
    band's lock point at the middle to the inner trip it lies beyond."""
    fits = model.fit_bands(params)
    trips = params["trips_v"]
    gaps = []
    for band in range(len(fits) - 1):
        slow_end = 1.0 / float(fits[band].line_delay(trips["in_low"]))
        fast_end = 1.0 / float(fits[band + 1].line_delay(trips["in_high"]))
        if slow_end <= fast_end:
            continue
        fref = (slow_end * fast_end) ** 0.5
        faster = fits[band].lock_vc(1.0 / fref, params["vdd"])
        slower = fits[band + 1].lock_vc(1.0 / fref, params["vdd"])
        if faster is None or slower is None:
            continue
        room = min(trips["in_low"] - faster, slower - trips["in_high"])
        gaps.append((room, slow_end / fast_end, fref, band + 1))
    return gaps


def edge_shift(params):
    """Least inward move of the inner trips, TRIP_MISMATCH or more in whole millivolts, that
    leaves a gap between adjacent inner ranges with EDGE_ROOM at its middle."""
    start = round(TRIP_MISMATCH * 1000)
    for millivolts in range(start, round(EDGE_SHIFT_LIMIT * 1000) + 1):
        shift = millivolts / 1000
        if any(room >= EDGE_ROOM for room, *_ in edge_gaps(narrowed(params, shift))):
            return shift
    raise LogicError(f"no gap with {EDGE_ROOM * 1000:g} mV of room with the inner trips moved "
                     f"{EDGE_SHIFT_LIMIT * 1000:g} mV inwards")


def edge_reference(params):
    """Middle of the widest gap with room, which only the slower band holds, with margin_low."""
    gaps = [gap for gap in edge_gaps(params) if gap[0] >= EDGE_ROOM]
    if not gaps:
        raise LogicError(f"no gap between the bands' inner ranges with {EDGE_ROOM * 1000:g} mV of room")
    _, _, fref, band = max(gaps, key=lambda gap: gap[1])
    fits = model.fit_bands(params)
    trips = params["trips_v"]
    for other, fit in enumerate(fits):
        vc = fit.lock_vc(1.0 / fref, params["vdd"])
        if vc is not None and trips["in_low"] <= vc <= trips["in_high"]:
            raise LogicError(f"band {other} holds {fref / MHZ:.1f} MHz inside the inner pair")
    choice = model.search_band(params, fref)
    if choice.band != band or not choice.one_sided:
        raise LogicError(f"the search rules keep {fref / MHZ:.1f} MHz in band {choice.band}"
                         f"{' with' if choice.one_sided else ' without'} margin_low, band {band} with it expected")
    return fref, band


RUN_BLOCK = re.compile(r"^\.control\n(?:(?!\.endc).)*?^run$.*?^\.endc\n", re.M | re.S)
CONTROL = """.control
set num_threads=1
stop when v(done_a) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(vc) v(delay) v(freq_ref) v(band0) v(band1) v(park_a) v(lock_m) v(order_ok_m)
.endc
"""


def write_case(run_dir, params, case, library, select, shift):
    if case.edge:
        params = narrowed(params, shift)
    fastest = select[case.fastest]
    band = kept_band(params, select[case.band_at]) if case.band_at is not None else 0
    stop = case.stop_cfg_cycles / (case.cfg_mhz * MHZ)
    deck = model.write_deck(run_dir, params, Reference(select, fastest),
                            BenchPins(library, case.number, band, case.cfg_mhz * MHZ), stop * fastest, 0.0,
                            fine_step=model.SEARCH_FINE_STEP)

    # The run ends once the bench raises done, and keeps a few waveforms for a failing case.
    text = deck.read_text()
    blocks = list(RUN_BLOCK.finditer(text))
    if len(blocks) != 1:
        raise LogicError(f"{deck.name}: no single control block that runs the transient")
    deck.write_text(text[:blocks[0].start()] + CONTROL + text[blocks[0].end():])
    return deck


# BUILD AND RUN

def build(run_dir):
    """The bench and the logic as one d_cosim library, built by vlnggen in run_dir/bench."""
    sources = sorted(RTL.glob("*.sv"))
    if not sources or not BENCH.is_file():
        raise LogicError(f"no RTL under {RTL} or no {BENCH.name}")
    folder = run_dir / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "logic_tb.v"
    wrapper.unlink(missing_ok=True)
    wrapper.symlink_to(BENCH)
    defines = "".join(f"-D{name}\n" for name in DEFINES)
    (folder / "options.vc").write_text(f"--top-module logic_tb\n--build-jobs 1\n{defines}")
    # vlnggen looks for --timing among its own arguments, not in the options file.
    command = ["ngspice", "--", "vlnggen", "--timing", "-f", "options.vc", wrapper.name, *map(str, sources)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"ngspice not found: {error}") from None
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = folder / "logic_tb.so"
    if result.returncode != 0 or not library.is_file():
        raise LogicError(f"vlnggen did not build the bench (see {folder / 'vlnggen.log'})")
    return library


def run_watchdog(run_dir):
    """The watchdog cases in Icarus, without the loop model; yields (name, verdict, cpu seconds)."""
    folder = run_dir / "watchdog"
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(RTL.glob("*.sv"))
    if not WATCHDOG_BENCH.is_file():
        raise LogicError(f"no {WATCHDOG_BENCH.name}")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *(f"-D{name}" for name in DEFINES),
               "-o", "watchdog.vvp", str(WATCHDOG_BENCH), *map(str, sources)]
    output = tool(command, folder, "iverilog.log")
    if re.search(r"\b(error|sorry)\b", output, re.I):
        raise LogicError(f"iverilog reported: {output.strip()[:400]}")
    for name, cfg_mhz, stop in WATCHDOG_CASES:
        start = model.cpu_seconds()
        log = tool(["vvp", "-n", "watchdog.vvp", f"+cfg_mhz={cfg_mhz}", f"+stop={stop}"], folder, f"{name}.log")
        yield name, parse_log(log, name), model.cpu_seconds() - start


def tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} not found: {error}") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode} (see {folder / log})")
    return result.stdout + result.stderr


def run_case(run_dir, params, case, library, select, shift):
    case_dir = run_dir / case.name
    deck = write_case(case_dir, params, case, library, select, shift)
    for osdi in ("vcdl_line.osdi", "phase_clock.osdi"):
        (case_dir / osdi).unlink(missing_ok=True)
        (case_dir / osdi).symlink_to(run_dir / osdi)
    start = model.cpu_seconds()
    try:
        bench.simulate(case_dir, deck, "ngspice.log")
    except MeasureError as error:
        raise LogicError(f"{case.name}: {error}") from None
    cost = model.cpu_seconds() - start
    verdict = parse_log((case_dir / "ngspice.log").read_text(), case.name)
    if verdict.passed:
        (case_dir / "logic.txt").unlink(missing_ok=True)
    return verdict, cost


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="kotlane_logic_")).resolve()
    params = model.load_params(PARAMS)
    shift = edge_shift(params)
    edge, edge_band = edge_reference(narrowed(params, shift))
    forced = forced_reference(params)
    select = {**SELECT, BELOW_CODE: below_reference(params), ABOVE_CODE: above_range_frequency(params),
              EDGE_CODE: edge, RELOCK_CODE: relock_reference(params), FORCED_CODE: forced,
              HARMONIC_CODE: 2 * forced}
    print(f"below_range_mhz = {select[BELOW_CODE] / MHZ:.2f}")
    print(f"above_range_mhz = {select[ABOVE_CODE] / MHZ:g}")
    print(f"band_edge_mhz = {edge / MHZ:.2f}")
    print(f"band_edge_band = {edge_band}")
    print(f"band_edge_trip_shift_mv = {shift * 1000:g}")
    if shift > TRIP_MISMATCH:
        print(f"band_edge: the inner trips are moved {shift * 1000:g} mV inwards, past their "
              f"{TRIP_MISMATCH * 1000:g} mV mismatch, because the typical line leaves no gap with room")
    print(f"relock_mhz = {select[RELOCK_CODE] / MHZ:.2f}")
    print(f"forced_mhz = {forced / MHZ:.2f}")

    start = model.cpu_seconds()
    model.compile_models(run_dir)
    library = build(run_dir)
    print(f"build_cpu_s = {model.cpu_seconds() - start:.1f}")

    failures = []

    def report(name, verdict, cost):
        print(f"case_{name} = {int(verdict.passed)}")
        for key, value in verdict.notes.items():
            print(f"{name}_{key} = {value}")
        print(f"{name}_cpu_s = {cost:.1f}")
        if not verdict.passed:
            failures.append(f"{name}: {verdict.reason}")

    for case in CASES:
        report(case.name, *run_case(run_dir, params, case, library, select, shift))
    for name, verdict, cost in run_watchdog(run_dir):
        report(name, verdict, cost)
    print(f"cpu_s = {model.cpu_seconds() - start:.1f}")
    print(f"failures = {len(failures)}")
    for line in failures:
        print(f"logic: case {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, MeasureError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
