import json
import math
import re

CORNERS = ("slow", "fast")
SESSION_NAMES = ("corner", "setup_ns", "hold_ns", "violations")
POWER_NAMES = ("power_tt_cfg10_mw", "power_tt_cfg200_mw")
SLACK_LIMIT_NS = 1000.0   # OpenSTA's slack with no constrained path is about 1e30

# Keys of the flow's metrics
AREA = "finish__design__instance__area__stdcell"
CELLS = "finish__design__instance__count__stdcell"
TAP_AREA = "finish__design__instance__area__class:tap_cell"
TAP_CELLS = "finish__design__instance__count__class:tap_cell"
ROUTER_VIOLATIONS = "detailedroute__route__drc_errors"


class FlowError(ValueError):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {text!r}")
    return value


# TIMING SESSION

def printed_once(text, names, source):
    """Text of each 'name = value' line of a session's log, every name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{source}: {name} printed twice")
        found[name] = value.strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source}: the session printed no {', '.join(missing)}")
    return found


def parse_session(text, corner):
    """Slacks and DRC markers that flow/timing.tcl printed for one corner, each exactly once."""
    found = printed_once(text, SESSION_NAMES, corner)
    if found["corner"] != corner:
        raise FlowError(f"the session for {corner} timed {found['corner']!r}")

    figures = {}
    for name in ("setup_ns", "hold_ns"):
        value = number(found[name], f"{corner} {name}")
        if abs(value) > SLACK_LIMIT_NS:
            raise FlowError(f"{corner}: {name} = {found[name]} ns, so no path was constrained")
        figures[name] = value
    if not re.fullmatch(r"\d+", found["violations"]):
        raise FlowError(f"{corner}: violations is not a count: {found['violations']!r}")
    figures["violations"] = int(found["violations"])
    return figures


def worst(sessions):
    """Least setup and hold slack over the corners, and the corner that gave each.

    Every session reads the same routed database, so its DRC count must agree."""
    missing = [corner for corner in CORNERS if corner not in sessions]
    if missing:
        raise FlowError(f"no timing session for {', '.join(missing)}")
    result = {}
    for name in ("setup_ns", "hold_ns"):
        corner = min(CORNERS, key=lambda corner: sessions[corner][name])
        result[name] = (sessions[corner][name], corner)
    counts = {sessions[corner]["violations"] for corner in CORNERS}
    if len(counts) != 1:
        raise FlowError(f"the sessions count different DRC markers: {sorted(counts)}")
    result["violations"] = counts.pop()
    return result


# POWER REPORT

def power_section(text, header="finish report_power"):
    """Lines of one section of a report_metrics file, from its header to the next rule of '='."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == header]
    if len(starts) != 1:
        raise FlowError(f"the report has {len(starts)} sections '{header}'")
    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("====="):
            break
        section.append(line)
    return section


def parse_power(text):
    """Total power of each corner in the flow's final report, in W."""
    totals = {}
    corner = None
    for line in power_section(text):
        match = re.fullmatch(r"Corner: (\S+)", line.strip())
        if match:
            corner = match.group(1)
            if corner in totals:
                raise FlowError(f"corner {corner} reported twice")
            totals[corner] = None
            continue
        fields = line.split()
        if not fields or fields[0] != "Total":
            continue
        if corner is None or totals[corner] is not None:
            raise FlowError(f"a Total row outside a corner's table: {line.strip()!r}")
        if len(fields) != 6 or not fields[5].endswith("%"):
            raise FlowError(f"{corner}: the Total row is not understood: {line.strip()!r}")
        internal, switching, leakage, total = (number(value, f"{corner} power") for value in fields[1:5])
        if min(internal, switching, leakage, total) < 0:
            raise FlowError(f"{corner}: negative power in {line.strip()!r}")
        if not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=1e-8):
            raise FlowError(f"{corner}: the parts do not add up to the total in {line.strip()!r}")
        totals[corner] = total
    for corner in CORNERS:
        if totals.get(corner) is None:
            raise FlowError(f"no power table for corner {corner}")
    return {corner: totals[corner] for corner in CORNERS}


def parse_operating_power(text):
    """Typical power in mW at the operating clocks that flow/power.tcl printed, each once."""
    found = {}
    for name, value in printed_once(text, POWER_NAMES, "power").items():
        found[name] = number(value, name)
        if found[name] <= 0:
            raise FlowError(f"{name} = {found[name]} is not a power")
    return found


def highest_power(totals):
    """The larger total, in W, and its corner."""
    corner = max(CORNERS, key=lambda corner: totals[corner])
    return totals[corner], corner


# METRICS

def read_metrics(text, keys):
    """Values of the keys in one of the flow's metrics files. Such a file can repeat a key with
    another meaning, so a key read here must occur exactly once."""
    try:
        items = json.loads(text, object_pairs_hook=list)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics are not JSON: {error}") from None
    if not isinstance(items, list):
        raise FlowError("metrics are not one JSON object")
    values = {}
    for key in keys:
        found = [value for name, value in items if name == key]
        if len(found) != 1:
            raise FlowError(f"metrics hold {key} {len(found)} times")
        value = found[0]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"metric {key} is not a number: {value!r}")
        values[key] = value
    return values


def logic_size(text):
    """Cells and area of the routed logic without tap and fill cells."""
    values = read_metrics(text, (AREA, CELLS, TAP_AREA, TAP_CELLS))
    cells = values[CELLS] - values[TAP_CELLS]
    area = values[AREA] - values[TAP_AREA]
    if cells <= 0 or area <= 0:
        raise FlowError(f"no logic left without the tap cells: {cells} cells, {area} um2")
    return int(cells), area


def router_violations(text):
    """The detailed router's last count of DRC violations."""
    value = read_metrics(text, (ROUTER_VIOLATIONS,))[ROUTER_VIOLATIONS]
    if value != int(value) or value < 0:
        raise FlowError(f"{ROUTER_VIOLATIONS} is not a count: {value!r}")
    return int(value)


# FIGURES

def summary(sessions, totals, cells, area, cpu, operating):
    """The bench's lines: a note of where each worst came from, then 'name = number' figures."""
    figures = worst(sessions)
    setup, setup_corner = figures["setup_ns"]
    hold, hold_corner = figures["hold_ns"]
    power, power_corner = highest_power(totals)
    lines = [f"worst setup at {setup_corner}, worst hold at {hold_corner}, highest power at {power_corner}",
             f"violations = {figures['violations']}"]
    for corner in CORNERS:
        lines.append(f"setup_{corner}_ns = {sessions[corner]['setup_ns']:.4f}")
        lines.append(f"hold_{corner}_ns = {sessions[corner]['hold_ns']:.4f}")
    lines += [f"setup_ns = {setup:.4f}", f"hold_ns = {hold:.4f}", f"cells = {cells}", f"area_um2 = {area:.1f}"]
    lines += [f"power_{corner}_mw = {totals[corner] * 1e3:.4f}" for corner in CORNERS]
    lines += [f"power_mw = {power * 1e3:.4f}"]
    lines += [f"{name} = {operating[name]:.4f}" for name in POWER_NAMES]
    lines += [f"cpu_flow_s = {cpu:.1f}"]
    return lines
