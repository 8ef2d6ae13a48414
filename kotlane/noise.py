import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kotlane import fit, model
from kotlane.measure import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "noise"

BOLTZMANN = 1.380649e-23
FREF = 600e6
STEPS_PER_CYCLE = 200
BAND = (10e3, 300e6)      # integration band of the random jitter row
GRID_PER_DECADE = 40
SPOT = 1e6                # frequency of the printed noise densities

# KICKS
# A kick is a 4 ps triangle of current. 2 fC moves a line node by about a tenth of its
# swing, and a kick of half that charge at the crossing of two nodes shows the linearity.
KICK_WIDTH = 4e-12
KICK_CHARGE = 2e-15
CHECK_SHARE = 0.5
CHECK_NODES = ("cell_out", "tap_mid1")
LINEARITY_LIMIT = 0.1     # largest change of Gamma between the two charges
# Offsets in units of the stage delay into the node (before) and out of it (after). Against
# a scan of 10 to 17 kicks a node at tt, these five gave the integrals of Gamma and its
# square within 10 % on the cell and buffer nodes that carry the budget.
BEFORE = (-2.0, -1.0)
AFTER = (0.75, 1.5)
SETTLE_CYCLES = 5         # edges before the first kicked one; the reference run removes the rest of the ring-out
TAIL_CYCLES = 3           # edges after the last kicked one, so that it reaches tap8
EDGE_SHIFT_LIMIT = 0.2    # largest kicked shift as a share of the period
END_SHARE = 0.25          # largest Gamma at either end of a node's offsets, as a share of its peak

# BIAS OFFSETS
OFFSET_STEP = 0.01        # V on one bias line at a time, both signs
OFFSET_SETTLE = 5         # edges before the first offset; the ideal bias copies leave no ring-out
OFFSET_CYCLES = 2         # edges an offset is held; the second one is measured
OFFSET_LEAD = 0.6         # an offset starts this share of a period before its measured edge leaves n0
OFFSET_RAMP = 20e-12
BIAS_LINES = ("vcn", "vcp", "vbn", "vbp")

# GROUPS
# Devices of vcdl_bias that set the fixed current. XMFO sits in the controlled branch but
# copies the fixed current, so its noise is the fixed replica's.
FIXED_REPLICA = {"xrd1", "xrd2", "xmf", "xrf", "xmtf", "xmf1", "xmf2", "xml9", "xml10", "xmfc", "xmfn", "xmfo"}
SOURCES = ("cells", "line_bias", "fixed_replica", "pump", "tap_buf", "ref_rx", "pd_buf")


# PATH OF THE TAP8 RISING EDGE
# Every node that the edge crosses, in order, with the direction of its crossing. The
# kicked ones carry the block input of their stage copy in the device noise deck.
@dataclass(frozen=True)
class Node:
    name: str
    net: str
    edge: str
    kicked: bool = False
    block_input: str = ""


def line_net(netlist, cell, net):
    """Name of a net inside the line's cell `cell`, as the netlist's vcdl carries it.

    The extracted line is flat, so its nets are named cell_net (xc4_mid). The line's
    schematic keeps the cell instance, so the net is cell.net there.
    """
    match = re.search(r"^\.subckt\s+vcdl\s.*?^\.ends", netlist, flags=re.M | re.S | re.I)
    if match is None:
        raise MeasureError("the netlist has no vcdl subcircuit")
    body = match.group(0).lower()
    flat = f"{cell}_{net}".lower()
    if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", body):
        return f"xline.{flat}"
    if re.search(rf"^{re.escape(cell.lower())}\s.*\bvcdl_cell\b", body, flags=re.M):
        return f"xline.{cell.lower()}.{net.lower()}"
    raise MeasureError(f"vcdl holds neither a net {flat} nor an instance {cell} of vcdl_cell")


def path_nodes(netlist):
    """Nodes of the tap8 rising edge's path, from the reference input to tap8."""
    return [
        Node("ref_in", "ref_in", "rise"),
        Node("rx_mid", "xrx.line_b", "fall", True, "ref_in"),
        Node("rx_out", "line_in", "rise", True, "ref_in"),
        Node("d0_mid", line_net(netlist, "xd0", "mid"), "fall"),
        Node("n0", "n0", "rise"),
        Node("n3", "n3", "rise"),
        Node("cell_mid", line_net(netlist, "xc4", "mid"), "fall", True, "n3"),
        Node("cell_out", "n4", "rise", True, "n3"),
        Node("c5_mid", line_net(netlist, "xc5", "mid"), "fall"),
        Node("n8", "n8", "rise"),
        Node("tap_mid1", "xtap8.mid1", "fall", True, "n8"),
        Node("tap_mid2", "xtap8.mid2", "rise", True, "n8"),
        Node("tap_mid3", "xtap8.mid3", "fall", True, "n8"),
        Node("tap_out", "tap8", "rise", True, "n8"),
    ]


def path_crossings(t, waves, nodes, level):
    """Crossing time of every node for each tap8 rising edge, walking back along the path.

    Returns an array (edges, nodes). Each node's crossing is the last one in its direction
    before the next node's, which holds while neighbours on the path are under a period apart.
    """
    last = nodes[-1]
    ends = crossings(t, waves[last.name], level, last.edge)
    table = np.full((ends.size, len(nodes)), np.nan)
    table[:, -1] = ends
    for j in range(len(nodes) - 2, -1, -1):
        node = nodes[j]
        try:
            times = crossings(t, waves[node.name], level, node.edge)
        except MeasureError as error:
            raise MeasureError(f"{node.name}: {error}") from None
        for k in range(ends.size):
            before = times[times < table[k, j + 1]]
            if before.size:
                table[k, j] = before[-1]
    return table


def whole_edges(table, period):
    """Rows of the crossing table whose every node crossed, each path shorter than two periods."""
    rows = [k for k in range(table.shape[0]) if np.all(np.isfinite(table[k]))
            and table[k, -1] - table[k, 0] < 2 * period]
    if not rows:
        raise MeasureError("no tap8 edge can be traced back through the whole path")
    return rows


def stage_delays(table, rows, nodes):
    """Median time from the node before to each node (into) and from it to the next (out)."""
    times = table[rows]
    steps = np.median(np.diff(times, axis=1), axis=0)
    delays = {}
    for j, node in enumerate(nodes):
        into = float(steps[j - 1]) if j > 0 else float("nan")
        out = float(steps[j]) if j < len(nodes) - 1 else into
        delays[node.name] = (into, out)
    return delays


# KICK PLAN

@dataclass
class Kick:
    node: str
    net: str
    offset: float         # s from the node's own crossing on the kicked edge
    charge: float         # C, positive into the node
    edge: int = -1        # row of the crossing table, which is also the tap8 edge
    time: float = 0.0     # start of the triangle


def kick_plan(nodes, delays, period):
    """Kicks of every kicked node at offsets scaled by its stage delays, then the checks."""
    kicks = []
    for node in nodes:
        if not node.kicked:
            continue
        into, out = delays[node.name]
        if not (into > 0 and out > 0):
            raise MeasureError(f"{node.name}: stage delays {into!r} and {out!r} s are not positive")
        offsets = [share * into for share in BEFORE] + [0.0] + [share * out for share in AFTER]
        # tap8's own crossing is the measured edge, so its Gamma ends there: its offsets
        # keep their spacing but move one step earlier.
        if node is nodes[-1]:
            offsets = [offset - (AFTER[-1] - AFTER[-2]) * out for offset in offsets]
        for offset in offsets:
            if abs(offset) >= period / 4:
                raise MeasureError(f"{node.name}: a kick {offset * 1e12:.0f} ps from the crossing could reach "
                                   "another edge")
            kicks.append(Kick(node.name, node.net, offset, KICK_CHARGE))
    nets = {node.name: node.net for node in nodes if node.kicked}
    for name in CHECK_NODES:
        if name not in nets:
            raise MeasureError(f"the check kick's node {name} is not a kicked node of the path")
        kicks.append(Kick(name, nets[name], 0.0, KICK_CHARGE * CHECK_SHARE))
    return kicks


def place_kicks(kicks, table, nodes, rows, first_row):
    """Give each kick its own edge, from row first_row on, and its start time on that edge."""
    index = {node.name: j for j, node in enumerate(nodes)}
    usable = [row for row in rows if row >= first_row]
    if len(usable) < len(kicks):
        raise MeasureError(f"{len(kicks)} kicks need as many traced edges from edge {first_row} on, "
                           f"the reference run has {len(usable)}")
    for kick, row in zip(kicks, usable):
        kick.edge = row
        kick.time = float(table[row, index[kick.node]] + kick.offset - KICK_WIDTH / 2)
    return kicks


def kick_sources(kicks):
    """Current sources of the kicks, one triangle each, pushing charge into the node."""
    lines = []
    for index, kick in enumerate(kicks):
        peak = 2 * kick.charge / KICK_WIDTH
        start = kick.time
        lines.append(f"Ikick{index} 0 {kick.net} pwl(0 0 {start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {peak:.6e} "
                     f"{start + KICK_WIDTH:.6e} 0)")
    return "".join(line + "\n" for line in lines)


# EDGE SHIFTS AND GAMMA

def edge_shifts(reference, kicked, rows, level, period):
    """Shift of the rising edges of the kicked run's tap8 against the reference run's, at the
    edges given by index; each run is (time, tap8).

    Both runs must rise the same number of times, and no shift may reach EDGE_SHIFT_LIMIT
    of a period, since that means an edge was lost or gained.
    """
    before = crossings(*reference, level, "rise")
    after = crossings(*kicked, level, "rise")
    if before.size != after.size:
        raise MeasureError(f"tap8 rises {after.size} times with the kicks and {before.size} times without")
    shifts = after - before
    if np.any(np.abs(shifts) >= EDGE_SHIFT_LIMIT * period):
        worst = float(np.max(np.abs(shifts)))
        raise MeasureError(f"a kicked tap8 edge moved by {worst * 1e12:.1f} ps, so an edge was lost or gained")
    rows = np.asarray(rows, dtype=int)
    if rows.size and (rows.min() < 0 or rows.max() >= shifts.size):
        raise MeasureError(f"kicked edges {rows.min()} to {rows.max()} lie outside the {shifts.size} edges")
    return shifts[rows]


def impulse_sensitivity(kicks, shifts):
    """Gamma(offset) in s/C of each node from its full kicks, and the change of Gamma at
    the check kicks against the full kick at the same offset, as a share."""
    if len(kicks) != len(shifts):
        raise MeasureError(f"{len(kicks)} kicks and {len(shifts)} shifts")
    curves, checks = {}, {}
    for kick, shift in zip(kicks, shifts):
        if kick.charge == KICK_CHARGE:
            curves.setdefault(kick.node, []).append((kick.offset, shift / kick.charge))
    for kick, shift in zip(kicks, shifts):
        if kick.charge == KICK_CHARGE:
            continue
        full = [gamma for offset, gamma in curves.get(kick.node, []) if offset == kick.offset]
        if not full or full[0] == 0:
            raise MeasureError(f"{kick.node}: no full kick at {kick.offset * 1e12:g} ps to check against")
        checks[kick.node] = shift / kick.charge / full[0] - 1
    gamma = {}
    for node, points in curves.items():
        points.sort()
        gamma[node] = (np.array([offset for offset, _ in points]), np.array([value for _, value in points]))
    return gamma, checks


def gamma_integrals(offsets, gamma):
    """Integrals of Gamma squared (s^3/C^2) and of Gamma (s^2/C) over the offsets.

    Gamma is taken as falling to zero one spacing beyond the first and last offsets. An end
    value over END_SHARE of the peak means the offsets missed part of the transition.
    """
    x = np.asarray(offsets, dtype=float)
    y = np.asarray(gamma, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError(f"Gamma needs three or more offsets, got {x.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the offsets of Gamma are not increasing")
    if not np.all(np.isfinite(y)):
        raise MeasureError("Gamma holds a value that is not finite")
    peak = np.max(np.abs(y))
    if peak == 0:
        raise MeasureError("Gamma is zero at every offset, so no kick moved the edge")
    if max(abs(y[0]), abs(y[-1])) > END_SHARE * peak:
        raise MeasureError(f"Gamma at the end offsets is {max(abs(y[0]), abs(y[-1])) / peak:.2f} of its peak, "
                           "so the kicks do not span the transition")
    x = np.concatenate([[2 * x[0] - x[1]], x, [2 * x[-1] - x[-2]]])
    y = np.concatenate([[0.0], y, [0.0]])
    return float(np.trapezoid(y ** 2, x)), float(np.trapezoid(y, x))


# BIAS POINTS

def bias_points(t, waves, nodes, table, rows):
    """Voltages for the device noise deck on the last traced edge: each kicked node's driver
    and block input at the node's crossing, and the bias lines at the cell's crossings."""
    row = rows[-1]
    index = {node.name: j for j, node in enumerate(nodes)}
    values = {}
    for j, node in enumerate(nodes):
        if not node.kicked:
            continue
        at = table[row, j]
        values[f"{node.name}_in"] = float(np.interp(at, t, waves[node.block_input]))
        if nodes[j - 1].name != node.block_input:
            values[f"{node.name}_drive"] = float(np.interp(at, t, waves[nodes[j - 1].name]))
    cell = [table[row, index["cell_mid"]], table[row, index["cell_out"]]]
    for line in BIAS_LINES:
        values[f"bias_{line}"] = float(np.mean(np.interp(cell, t, waves[line])))
    return values


# LINE SENSITIVITY TO THE BIAS LINES

def offset_schedule(launch_phase, period):
    """Segments (line, sign, start, measured launch) of the offset run after its settling edges."""
    schedule = []
    segments = [(line, sign) for line in BIAS_LINES for sign in (1, -1)]
    for index, (line, sign) in enumerate(segments):
        edge = OFFSET_SETTLE + index * OFFSET_CYCLES + OFFSET_CYCLES - 1
        launch = launch_phase + edge * period
        start = launch - (OFFSET_CYCLES - 1 + OFFSET_LEAD) * period
        schedule.append((line, sign, start, launch))
    return schedule


def offset_sources(schedule, step=OFFSET_STEP, period=1 / FREF):
    """PWL text of each bias line's offset source for the schedule."""
    texts = {}
    for line in BIAS_LINES:
        points = [(0.0, 0.0)]
        for name, sign, start, _ in schedule:
            if name != line:
                continue
            stop = start + OFFSET_CYCLES * period
            points += [(start, 0.0), (start + OFFSET_RAMP, sign * step), (stop, sign * step),
                       (stop + OFFSET_RAMP, 0.0)]
        texts[line] = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return texts


def line_sensitivity(t, n0, n8, level, schedule, period, step=OFFSET_STEP):
    """Line delay per volt on each bias line (s/V), from the edges measured at +step and -step.

    n8 edge k is paired with n0 edge k by count, as in the fit's running decks.
    """
    launches = crossings(t, n0, level, "rise")
    arrivals = crossings(t, n8, level, "rise")
    if not 0 <= launches.size - arrivals.size <= 2:
        raise MeasureError(f"{launches.size} edges enter the line and {arrivals.size} leave it")
    delays = arrivals - launches[:arrivals.size]
    if np.any(delays <= 0) or np.any(np.abs(delays / np.median(delays) - 1) > 0.25):
        raise MeasureError("a line delay is off the others by a quarter, so an edge was lost")
    measured = {}
    for line, sign, _, launch in schedule:
        k = int(np.argmin(np.abs(launches[:arrivals.size] - launch)))
        if abs(launches[k] - launch) > period / 4:
            raise MeasureError(f"no edge leaves n0 within a quarter period of the {line} offset's edge")
        measured[(line, sign)] = delays[k]
    return {line: float((measured[(line, 1)] - measured[(line, -1)]) / (2 * step)) for line in BIAS_LINES}


# NOISE TABLES

def read_noise_table(path):
    """Columns of an ngspice wrdata of a noise plot, frequency first; a repeated frequency
    column (the plot's scale written beside the vectors) must match the first."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two frequencies")
    names = lines[0]
    if names[0] != "frequency":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not frequency")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows and the header of {len(names)} names differ in length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for j, name in enumerate(names):
        if name in table:
            if name == "frequency" and np.allclose(table[name], rows[:, j]):
                continue
            raise MeasureError(f"{path}: column {name} is repeated")
        table[name] = rows[:, j]
    if np.any(np.diff(table["frequency"]) <= 0) or table["frequency"][0] <= 0:
        raise MeasureError(f"{path}: the frequencies are not positive and increasing")
    return table


def device_spectra(table):
    """Output noise of each device (total and flicker, in the output's unit squared per Hz)
    by its instance path, from the device columns of a noise table."""
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)

    def owner(name):
        for cut in (name.rfind("."), name.rfind("_")):
            if cut > 0 and name[:cut] in known:
                return name[:cut]
        return None

    totals = [name for name in names if owner(name) is None]
    generators = {}
    for name in names:
        if owner(name) is not None:
            generators.setdefault(owner(name), []).append(name)
    devices = {}
    for name in totals:
        flicker = [other for other in generators.get(name, []) if other.endswith("1overf")]
        parts = re.sub(r"^onoise[._]", "", name).split(".")
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        if len(parts) > 1 and parts[-1].startswith("msky130"):
            parts = parts[:-1]
        key = tuple(part.lower() for part in parts)
        total, slow = devices.get(key, (0.0, 0.0))
        devices[key] = (total + table[name], slow + sum((table[other] for other in flicker), 0.0))
    if not devices:
        raise MeasureError("the noise table holds no device spectra (pts_per_summary missing?)")
    return devices


def grouped(devices, group_of):
    """Sum of thermal (total less flicker) and flicker spectra by group; group_of returns a
    group name or None for a device to leave out."""
    groups = {}
    for key, (total, slow) in devices.items():
        group = group_of(key)
        if group is None:
            continue
        white, flicker = groups.get(group, (0.0, 0.0))
        groups[group] = (white + (total - slow), flicker + slow)
    return groups


def spot(frequency, spectrum, at=SPOT):
    """Value of a spectrum at one frequency, log-log between the table's points."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(spectrum, dtype=float)
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the noise sweep ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.exp(np.interp(math.log(at), np.log(f), np.log(np.maximum(s, 1e-300)))))


def interpolate(frequency, spectrum, at):
    """A spectrum log-log at the frequencies `at`, zero outside the sweep."""
    f = np.asarray(frequency, dtype=float)
    s = np.maximum(np.asarray(spectrum, dtype=float), 1e-300)
    at = np.asarray(at, dtype=float)
    value = np.exp(np.interp(np.log(at), np.log(f), np.log(s)))
    value[(at < f[0]) | (at > f[-1])] = 0.0
    return value


def fold(frequency, spectrum, grid, fref=FREF):
    """One-sided PSD of the once-a-cycle samples of a noise, on grid (below fref/2): every
    band of width fref folds onto it."""
    grid = np.asarray(grid, dtype=float)
    f_max = float(np.asarray(frequency)[-1])
    total = interpolate(frequency, spectrum, grid)
    for m in range(1, int(f_max // fref) + 1):
        total = total + interpolate(frequency, spectrum, m * fref - grid)
        total = total + interpolate(frequency, spectrum, m * fref + grid)
    return total


# JITTER ARITHMETIC

def edge_variance(white, gamma_squared):
    """Variance in s^2 of one edge from a white current of one-sided PSD `white` (A^2/Hz)
    through Gamma squared integrated (s^3/C^2): the two-sided density is half of it."""
    return white / 2 * gamma_squared


def sampled_white(variance, fref=FREF):
    """One-sided PSD (s^2/Hz) below fref/2 of a once-a-cycle error of that variance."""
    return 2 * variance / fref


def loop_transfer(f, beta, fref=FREF, bias_tau=0.0):
    """Closed-loop H of the sampled loop at f: a line error per cycle beta of the pump's
    correction, through the line bias's first-order pole of time constant bias_tau."""
    if not 0 < beta < 2:
        raise MeasureError(f"loop gain per cycle {beta!r} gives no stable sampled loop")
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fref)
    a = math.exp(-1 / (fref * bias_tau)) if bias_tau > 0 else 0.0
    pole = (1 - a) / (1 - a / z)
    gain = beta * pole / (z - 1)
    return gain / (1 + gain)


def integrate_psd(f, psd, low, high):
    """Integral of a one-sided PSD from low to high, each segment as a power law between
    its points (exact for white and 1/f noise)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise MeasureError("a PSD needs two or more points of frequency and density")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("the PSD's frequencies are not positive and increasing")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise MeasureError("a PSD value is negative or not finite")
    if not f[0] <= low < high <= f[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the PSD's {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > low) & (f < high)
    x = np.concatenate([[low], f[inside], [min(high, f[-1])]])
    y = np.interp(x, f, s)
    y[0], y[-1] = _power_law(f, s, x[0]), _power_law(f, s, x[-1])
    total = 0.0
    for x0, x1, y0, y1 in zip(x[:-1], x[1:], y[:-1], y[1:]):
        if y0 <= 0 or y1 <= 0:
            total += (y0 + y1) / 2 * (x1 - x0)
            continue
        slope = math.log(y1 / y0) / math.log(x1 / x0)
        if abs(slope + 1) < 1e-9:
            total += y0 * x0 * math.log(x1 / x0)
        else:
            total += y0 * x0 / (slope + 1) * ((x1 / x0) ** (slope + 1) - 1)
    return total


def _power_law(f, s, at):
    """s at `at` along the power law through its neighbouring points."""
    k = int(np.clip(np.searchsorted(f, at), 1, f.size - 1))
    f0, f1, s0, s1 = f[k - 1], f[k], s[k - 1], s[k]
    if s0 <= 0 or s1 <= 0:
        return float(np.interp(at, f, s))
    return float(s0 * (at / f0) ** (math.log(s1 / s0) / math.log(f1 / f0)))


def phase_noise_dbc(psd, carrier=FREF):
    """L(f) in dBc/Hz of a one-sided time-error PSD (s^2/Hz) on a carrier."""
    phase = (2 * math.pi * carrier) ** 2 * np.asarray(psd, dtype=float)
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


def dominant(jitters):
    """Name and value of the largest of {source: rms jitter}."""
    if not jitters:
        raise MeasureError("no source to rank")
    for name, value in jitters.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MeasureError(f"{name}: jitter {value!r} is not a number")
    name = max(jitters, key=lambda key: jitters[key])
    return name, jitters[name]


# RUNS

@dataclass
class Budget:
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def line_values(period, vc, band, cycles):
    return {"tmax": f"{period / STEPS_PER_CYCLE:.6e}", "period": f"{period:.6e}", "control": f"{vc:.4f}",
            "code": band, "tstop": f"{0.5e-9 + cycles * period:.6e}"}


def kicked_line(runner, netlist, vdd, band, vc, period=1 / FREF):
    """Gamma of each kicked node, its stage delays, the check kicks and the bias points, from a
    reference run of the running line and the same run with the kicks."""
    nodes = path_nodes(netlist)
    kicked = sum(node.kicked for node in nodes)
    count = kicked * (len(BEFORE) + 1 + len(AFTER)) + len(CHECK_NODES)
    cycles = SETTLE_CYCLES + count + TAIL_CYCLES
    values = line_values(period, vc, band, cycles)
    nets = [node.net for node in nodes] + list(BIAS_LINES)
    runner.run("kick_reference", DECKS / "kick.sp", values, {
        "save tap8\n": "save " + " ".join(dict.fromkeys(nets)) + "\n",
        "wrdata kick.txt v(tap8)\n": "wrdata kick_reference.txt "
                                     + " ".join(f"v({net})" for net in dict.fromkeys(nets)) + "\n",
    }, includes=1)
    wave = read_wrdata(runner.run_dir / "kick_reference.txt")
    waves = {node.name: wave[f"v({node.net})"] for node in nodes}
    waves.update({line: wave[f"v({line})"] for line in BIAS_LINES})
    t = wave["time"]
    table = path_crossings(t, waves, nodes, vdd / 2)
    rows = whole_edges(table, period)
    delays = stage_delays(table, rows, nodes)
    kicks = place_kicks(kick_plan(nodes, delays, period), table, nodes, rows, SETTLE_CYCLES)
    points = bias_points(t, waves, nodes, table, rows)

    runner.run("kick", DECKS / "kick.sp", values, {"* NO KICKS\n": kick_sources(kicks)}, includes=1)
    shifted = read_wrdata(runner.run_dir / "kick.txt")
    shifts = edge_shifts((t, waves["tap_out"]), (shifted["time"], shifted["v(tap8)"]), [kick.edge for kick in kicks],
                         vdd / 2, period)
    gamma, checks = impulse_sensitivity(kicks, shifts)
    with open(runner.run_dir / "gamma.csv", "w") as out:
        out.write("node,offset_ps,charge_fc,shift_ps,gamma_ps_per_fc\n")
        for kick, shift in zip(kicks, shifts):
            out.write(f"{kick.node},{kick.offset * 1e12:.2f},{kick.charge * 1e15:.2f},{shift * 1e12:.5f},"
                      f"{shift / kick.charge * 1e-3:.5f}\n")
    return gamma, checks, delays, points, (t, waves, table, rows)


def offset_line(runner, vdd, band, vc, launch_phase, period=1 / FREF):
    """Line delay per volt on each bias line, from one running-line run with the offsets."""
    schedule = offset_schedule(launch_phase, period)
    cycles = OFFSET_SETTLE + len(schedule) * OFFSET_CYCLES + 2
    sources = offset_sources(schedule, period=period)
    replace = {f"Vo{line[1:]} {line} {line}_e pwl(0 0)\n": f"Vo{line[1:]} {line} {line}_e pwl({sources[line]})\n"
               for line in BIAS_LINES}
    runner.run("offsets", DECKS / "offsets.sp", line_values(period, vc, band, cycles), replace, includes=1)
    wave = read_wrdata(runner.run_dir / "offsets.txt")
    return line_sensitivity(wave["time"], wave["v(n0)"], wave["v(n8)"], vdd / 2, schedule, period)


def stage_noise(runner, points, band):
    """Thermal and flicker drain current noise (A^2/Hz) into each kicked node, by node name."""
    runner.run("stages", DECKS / "stages.sp", {**{key: f"{value:.5f}" for key, value in points.items()},
                                               "code": band}, includes=1)
    table = read_noise_table(runner.run_dir / "stages.txt")
    groups = grouped(device_spectra(table), lambda key: key[0][1:] if key[0].startswith("x") else None)
    names = {key[: -len("_in")] for key in points if key.endswith("_in")}
    missing = names - set(groups)
    if missing:
        raise MeasureError(f"stages.txt: no device noise for {', '.join(sorted(missing))}")
    return table["frequency"], {name: groups[name] for name in names}


def bias_group(key):
    if key[0] != "xbias" or len(key) < 2:
        return None
    return "fixed_replica" if key[1] in FIXED_REPLICA else "line_bias"


def bias_noise(runner, band, vc, sensitivity):
    """Line delay noise (s^2/Hz) of the line bias and of the fixed replica, with the idle line as load."""
    values = {"control": f"{vc:.4f}", "code": band}
    values.update({f"gain_{line}": f"{sensitivity[line] * 1e12:.6e}" for line in BIAS_LINES})
    runner.run("bias", DECKS / "bias.sp", values, includes=1)
    table = read_noise_table(runner.run_dir / "bias.txt")
    groups = grouped(device_spectra(table), bias_group)
    for name in ("line_bias", "fixed_replica"):
        if name not in groups:
            raise MeasureError(f"bias.txt: no device noise of the {name.replace('_', ' ')}")
    return table["frequency"], {name: (white * 1e-24, slow * 1e-24) for name, (white, slow) in groups.items()}


def pump_noise(runner, vc):
    """Pump current noise into vc with both switches on (A^2/Hz), dummy node noise (V^2/Hz)
    and the capacitance of the pump's switched nodes (F)."""
    log = runner.run("pump", DECKS / "pump.sp", {"vlock": f"{vc:.4f}"})
    found = fit.read_figures(log, ["cap_xp_f", "cap_xn_f"], "pump.log")
    on = read_noise_table(runner.run_dir / "pump_on.txt")
    dummy = read_noise_table(runner.run_dir / "pump_dummy.txt")
    for name, table in (("pump_on.txt", on), ("pump_dummy.txt", dummy)):
        if "onoise_spectrum" not in table:
            raise MeasureError(f"{name}: no onoise_spectrum")
    current = grouped(device_spectra(on), lambda key: "pump")["pump"]
    cap = found["cap_xp_f"] + found["cap_xn_f"]
    if not 1e-16 < cap < 1e-11:
        raise MeasureError(f"pump.log: switched node capacitance {cap:g} F is not one of this pump")
    return on["frequency"], current, dummy["frequency"], dummy["onoise_spectrum"], cap


# BUDGET

def stage_psd(grid, names, gamma_terms, stages, fref=FREF):
    """Time-error PSD (s^2/Hz) of one pass through the stages that pull the named nodes: the
    white part per edge through Gamma squared, the flicker part through Gamma's integral."""
    frequency, noise = stages
    total = np.zeros_like(grid)
    for name in names:
        squared, linear = gamma_terms[name]
        white, flicker = noise[name]
        total = total + sampled_white(edge_variance(spot(frequency, white), squared), fref)
        total = total + linear ** 2 * interpolate(frequency, flicker, grid)
    return total


def pump_psds(grid, pump, fref=FREF):
    """Time error per cycle (s^2/Hz, before the loop) of the pump's current noise during the
    reset pulse, the kT/C of its switched nodes and the dummy node's noise shared through them.

    A charge q on vc stands for an error q / I_cp at the detector. White current noise
    gives a charge of variance S/2 * pulse a cycle, and a slow one its value times the pulse.
    """
    frequency, (white, flicker), dummy_frequency, dummy, cap, pulse, current, temp = pump
    period = 1 / fref
    return {
        "current": spot(frequency, white) * pulse * period / current ** 2
        + interpolate(frequency, flicker, grid) * pulse ** 2 / current ** 2,
        "ktc": sampled_white(BOLTZMANN * (temp + 273.15) * cap / current ** 2, fref) * np.ones_like(grid),
        "dummy": cap ** 2 * fold(dummy_frequency, dummy, grid, fref) / current ** 2,
    }


def source_psds(grid, gamma_terms, stages, bias, pump_parts, loop, fref=FREF):
    """Time-error PSD (s^2/Hz) at tap8 of every source on grid, after the loop.

    Noise made in the line (cells, line bias, fixed replica) passes |1 - H|^2, noise on vc
    and at the detector's inputs (pump, pd_buf) |H|^2. ref_rx with the dummy cell d0 ahead of
    n0, and tap8's buffer after n8, pass unshaped.
    """
    shaped_line = np.abs(1 - loop) ** 2
    shaped_vc = np.abs(loop) ** 2
    cell = stage_psd(grid, ["cell_mid", "cell_out"], gamma_terms, stages, fref)
    psds = {
        "cells": 8 * cell * shaped_line,
        "ref_rx": stage_psd(grid, ["rx_mid", "rx_out"], gamma_terms, stages, fref) + cell,
        "tap_buf": stage_psd(grid, ["tap_mid1", "tap_mid2", "tap_mid3", "tap_out"], gamma_terms, stages, fref),
        "pd_buf": 2 * stage_psd(grid, ["tap_mid1", "tap_mid2"], gamma_terms, stages, fref) * shaped_vc,
    }
    bias_frequency, groups = bias
    for name in ("line_bias", "fixed_replica"):
        white, flicker = groups[name]
        psds[name] = fold(bias_frequency, white + flicker, grid, fref) * shaped_line
    psds["pump"] = sum(pump_parts.values()) * shaped_vc
    return psds


def budget(run_dir, params, fits, band, vc, costs, fref=FREF):
    """Random jitter added to tap8 at fref, an estimate from kicked-line sensitivities and
    device noise densities at the typical corner. Writes phase_noise.csv into run_dir."""
    run_dir = Path(run_dir)
    folder = run_dir / "noise"
    folder.mkdir(exist_ok=True)
    runner = fit.Runner(folder)
    period = 1 / fref
    vdd = params["vdd"]
    result = Budget()
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

        # KICKS
        gamma, checks, delays, points, reference = kicked_line(runner, netlist, vdd, band, vc, period)
        terms = {}
        for node, (offsets, values) in gamma.items():
            terms[node] = gamma_integrals(offsets, values)
            result.figures[f"gamma_peak_{node}_ps_per_fc"] = float(values[np.argmax(np.abs(values))]) * 1e-3
            result.figures[f"gamma_sq_int_{node}_ps3_per_fc2"] = terms[node][0] * 1e6
            result.figures[f"gamma_int_{node}_ps2_per_fc"] = terms[node][1] * 1e9
        for node, change in checks.items():
            result.figures[f"kick_linearity_{node}_pct"] = change * 100
        worst = max(abs(change) for change in checks.values())
        if worst > LINEARITY_LIMIT:
            raise MeasureError(f"Gamma changes by {worst * 100:.1f} % between {KICK_CHARGE * 1e15:g} and "
                               f"{KICK_CHARGE * CHECK_SHARE * 1e15:g} fC, so the kicks are not small")

        # BIAS LINE SENSITIVITY
        t, waves, table, rows = reference
        launches = table[rows, [node.name for node in path_nodes(netlist)].index("n0")]
        phase = float(np.median(launches - np.round((launches - launches[0]) / period) * period)) % period
        sensitivity = offset_line(runner, vdd, band, vc, phase, period)
        for line in BIAS_LINES:
            result.figures[f"sens_{line}_ps_per_mv"] = sensitivity[line] * 1e9

        # DEVICE NOISE
        stage_frequency, stage_groups = stage_noise(runner, points, band)
        for node, (white, flicker) in stage_groups.items():
            result.figures[f"noise_{node}_pa_rthz"] = math.sqrt(spot(stage_frequency, white + flicker)) * 1e12
        bias_frequency, bias_groups = bias_noise(runner, band, vc, sensitivity)
        for name, (white, flicker) in bias_groups.items():
            result.figures[f"noise_{name}_fs_rthz"] = math.sqrt(spot(bias_frequency, white + flicker)) * 1e15
        pump_frequency, pump_current_noise, dummy_frequency, dummy, cap = pump_noise(runner, vc)
        result.figures["noise_pump_pa_rthz"] = math.sqrt(spot(pump_frequency, sum(pump_current_noise))) * 1e12
        result.figures["noise_dummy_nv_rthz"] = math.sqrt(spot(dummy_frequency, dummy)) * 1e9
        result.figures["pump_switched_cap_ff"] = cap * 1e15

        # LOOP
        beta, _ = model.loop_estimate(params, fits[band], vc, fref)
        current = float(model.pump_current(params, vc))
        pulse = params["pulse_ps"] * 1e-12
        tau = params["bias_tau_ns"] * 1e-9
        grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]),
                           int(round(GRID_PER_DECADE * math.log10(BAND[1] / BAND[0]))) + 1)
        loop = loop_transfer(grid, beta, fref, tau)
        result.figures.update(noise_beta=beta, noise_line_gain_ps_per_mv=abs(float(fits[band].line_gain(vc))) * 1e9,
                              noise_pulse_duty=pulse / period)

        # SOURCES
        pump = (pump_frequency, pump_current_noise, dummy_frequency, dummy, cap, pulse, current, params["temp"])
        parts = pump_psds(grid, pump, fref)
        psds = source_psds(grid, terms, (stage_frequency, stage_groups), (bias_frequency, bias_groups),
                           parts, loop, fref)
        variances = {name: integrate_psd(grid, psds[name], *BAND) for name in SOURCES}
        for name, part in parts.items():
            result.figures[f"rj_pump_{name}_ps"] = math.sqrt(integrate_psd(grid, part * np.abs(loop) ** 2,
                                                                           *BAND)) * 1e12
        total = sum(variances.values())
        result.figures["rj_ps"] = math.sqrt(total) * 1e12
        for name in SOURCES:
            result.figures[f"rj_{name}_ps"] = math.sqrt(variances[name]) * 1e12
            result.figures[f"rj_{name}_share_pct"] = variances[name] / total * 100
        result.figures["rj_buffers_ps"] = math.sqrt(sum(variances[name] for name in ("tap_buf", "ref_rx", "pd_buf"))) \
            * 1e12
        name, value = dominant({name: math.sqrt(variance) for name, variance in variances.items()})
        result.notes.append(f"rj_ps is an estimate from kicked-line sensitivities and .noise device densities "
                            f"at the running line's bias points; its largest source is {name} "
                            f"({value * 1e12:.2f} of {math.sqrt(total) * 1e12:.2f} ps)")
        write_phase_noise(run_dir / "phase_noise.csv", grid, psds, fref)
        return result
    finally:
        costs["noise"] = sum(runner.costs.values())


def write_phase_noise(path, grid, psds, fref=FREF):
    """L(f) at tap8 of every source and their total, an estimate, as CSV."""
    total = sum(psds.values())
    columns = [("total", total)] + [(name, psds[name]) for name in SOURCES]
    with open(path, "w") as out:
        out.write(f"# phase noise at tap8, {fref / 1e6:g} MHz carrier, dBc/Hz, estimate from kicked-line "
                  "sensitivities and device noise\n")
        out.write("frequency_hz," + ",".join(f"{name}_dbc_hz" for name, _ in columns) + "\n")
        for k, f in enumerate(grid):
            out.write(f"{f:.6e}," + ",".join(f"{phase_noise_dbc(values[k], fref):.3f}" for _, values in columns)
                      + "\n")
