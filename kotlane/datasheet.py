"""Results tables of the datasheet from one sign-off run of each configuration."""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from kotlane import area
from kotlane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
JITTER_BEGIN = "<!-- jitter: begin -->"
JITTER_END = "<!-- jitter: end -->"
BUDGET_BEGIN = "<!-- budget: begin -->"
BUDGET_END = "<!-- budget: end -->"

# NETLIST OF EACH BENCH
# In the loop's configuration the drawn line has its layout, so every bench that holds
# the line runs its extraction with the other blocks as schematics.
NETLISTS = {
    ("kotlane", "line"): "extracted line",
    ("kotlane", "spacing"): "extracted line",
    ("kotlane", "loop"): "transistors, extracted line",
    ("kotlane", "model"): "model, fitted on the extracted line",
    ("kotlane", "bandwidth"): "model, fitted on the extracted line",
    ("kotlane", "detector"): "schematic",
    ("kotlane", "clocks"): "schematic",
    ("kotlane", "pump"): "schematic",
    ("kotlane", "charge"): "schematic pump and detector, lock points of the extracted line",
    ("kotlane", "bias"): "schematic",
    ("kotlane", "logic"): "RTL around the typical model",
    ("kotlane", "reset"): "RTL in Icarus",
    ("kotlane", "flow"): "routed logic",
    ("vcdl", "line"): "extracted line",
}


# Rows of the model bench that come from its block measurements on transistors.
ROW_NETLISTS = {
    "supply_sensitivity_600": "block measurement, extracted line",
    "supply_sensitivity_300": "block measurement, extracted line",
    "table_error": "running transistor line against the model's tables",
    "random_jitter": "estimate: extracted line's sensitivities, device noise, model's loop",
    "random_jitter_stretch": "estimate: extracted line's sensitivities, device noise, model's loop",
}


def read_config(path):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    rows = list(config.get("spec", []))
    include = config.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += read_config(ROOT / name if not Path(name).is_absolute() else name)
    return rows


def read_values(path):
    """Values of every row by corner, from the run's values.csv."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: value of {line['row']} at {line['where']} is not a number") from None
            corner = line["where"].split()[0] if line["where"] else ""
            if corner not in CORNERS:
                raise MeasureError(f"{path}: {line['row']} at an unknown corner '{line['where']}'")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(number)
    return values


def read_statuses(path):
    """pass or fail of every row that the run's spec check judged."""
    report = json.loads(Path(path).read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError:
        raise MeasureError(f"{path}: no spec check") from None
    return {item["name"]: item["status"] for item in items}


def read_stretch_statuses(path, rows):
    """Verdict words of the stretch rows, which the spec check notes but does not judge, from
    the run's table.md, matched by each row's about text."""
    statuses = {}
    abouts = {row.get("about", row["name"]).replace("|", "\\|"): row["name"] for row in rows if row.get("stretch")}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if cells and cells[0] in abouts:
            words = cells[-1]
            if not words.endswith("(stretch)"):
                raise MeasureError(f"{path}: {abouts[cells[0]]} is not marked as a stretch row")
            statuses[abouts[cells[0]]] = words.removesuffix("(stretch)").split(" on the ")[0].strip()
    missing = sorted(set(abouts.values()) - set(statuses))
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return statuses


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def least_margin(numbers, row):
    """The value with the least margin to the row's limits; over a limit is negative."""
    def margin(value):
        bounds = []
        if "max" in row:
            bounds.append(row["max"] - value)
        if "min" in row:
            bounds.append(value - row["min"])
        if not bounds:
            raise MeasureError(f"{row['name']} has no limit")
        return min(bounds)
    return min(numbers, key=margin)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def status_text(row, status, pending_keys, config_name):
    """status is the spec check's pass or fail, or for a stretch row the words of table.md."""
    if status is None:
        return "not run"
    met = status == "pass"
    if row.get("stretch"):
        return f"stretch, {status}, gates nothing"
    if met:
        return "met"
    if f"{config_name}:spec:{row['name']}" in pending_keys:
        return "missed, open"
    return "missed"


def number(value):
    return f"{value:.4g}"


def results_table(config_name, rows, values, statuses, pending_keys):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if (config_name, bench) not in NETLISTS:
            raise MeasureError(f"no netlist is known for bench {bench} of {config_name}")
        found = values.get(row["name"], {})
        cells = [number(least_margin(found[corner], row)) if corner in found else "" for corner in CORNERS]
        status = status_text(row, statuses.get(row["name"]), pending_keys, config_name)
        about = row.get("about", row["name"]).replace("|", "\\|")
        lines.append(f"| {about} (`{row['name']}`) | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {ROW_NETLISTS.get(row['name'], NETLISTS[(config_name, bench)])} | {status} |")
    return lines


def read_printed(path, pattern):
    """'name = number' lines of a bench's log whose names match the pattern, in order."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and re.fullmatch(pattern, match.group(1)):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number ({match.group(2)})") from None
    if not found:
        raise MeasureError(f"{path}: no figure matches {pattern}")
    return found


# SOURCES OF THE NOISE BUDGET
SOURCE_NAMES = {
    "cells": "delay cells c1 to c8",
    "line_bias": "line bias, controlled branch",
    "fixed_replica": "fixed-current replica",
    "pump": "pump on vc",
    "pump_current": "of which the pump's current noise in the reset pulse",
    "pump_dummy": "of which the dummy node's noise shared onto vc",
    "pump_ktc": "of which kT/C of the switched nodes",
    "tap_buf": "tap8 buffer",
    "ref_rx": "receiver and dummy cell d0",
    "pd_buf": "detector buffers",
    "buffers": "all buffers together",
}


def jitter_table(printed):
    """Rows of the budget's table: each source's jitter and share of the variance, then the total."""
    if "rj_ps" not in printed:
        raise MeasureError("the budget printed no rj_ps")
    lines = ["| Source | Random jitter, ps rms | Share of the variance, % |", "|---|---|---|"]
    sources = [match.group(1) for match in (re.fullmatch(r"rj_(\w+)_ps", name) for name in printed) if match]
    order = list(SOURCE_NAMES)
    for source in sorted(sources, key=lambda name: order.index(name) if name in order else len(order)):
        value = printed[f"rj_{source}_ps"]
        share = printed.get(f"rj_{source}_share_pct")
        lines.append(f"| {SOURCE_NAMES.get(source, source)} | {value:.3g} | "
                     + ("" if share is None else f"{share:.3g}") + " |")
    lines.append(f"| **total (`rj_ps`)** | **{printed['rj_ps']:.3g}** | 100 |")
    return lines


# POWER AND AREA

def fom_db(jitter_ps, power_mw):
    """Jitter-power figure of merit of Gao et al., 10 log10 of (jitter / 1 s)^2 (power / 1 mW)."""
    if not (jitter_ps > 0 and power_mw > 0):
        raise MeasureError(f"no figure of merit from {jitter_ps} ps and {power_mw} mW")
    return 10 * math.log10((jitter_ps * 1e-12) ** 2 * power_mw)


def one_value(values, row, corner="tt"):
    found = values.get(row, {}).get(corner)
    if not found or len(found) != 1:
        raise MeasureError(f"no single value of {row} at {corner}")
    return found[0]


def budget_tables(analog_mw, logic_mw, jitter_ps, areas):
    """Power, figure of merit and area. logic_mw holds the logic's power by cfg_clk frequency
    in MHz; areas holds (name, um2, source) rows."""
    lines = ["| Power at 600 MHz, tt | mW | Jitter-power figure of merit, dB |", "|---|---|---|",
             f"| analog top, transistors | {analog_mw:.3g} | {fom_db(jitter_ps, analog_mw):.1f} |"]
    for cfg_mhz, power in sorted(logic_mw.items()):
        total = analog_mw + power
        lines.append(f"| analog top and logic, cfg_clk at {cfg_mhz:g} MHz (logic estimated) | {total:.3g} | "
                     f"{fom_db(jitter_ps, total):.1f} |")
    lines += ["", "| Part | Area, um2 | From |", "|---|---|---|"]
    lines += [f"| {name} | {area:.0f} | {source} |" for name, area, source in areas]
    lines.append(f"| **total** | **{sum(area for _, area, _ in areas):.0f}** | |")
    return lines


def replace_between(text, begin, end, lines):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"the datasheet needs one '{begin}' before one '{end}'")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="rewrite the datasheet's results tables from sign-off runs")
    parser.add_argument("run", help="the run, as the datasheet names it")
    parser.add_argument("--build", default="build/signoff", help="folder of the runs' configurations")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    build = Path(args.build)
    pending_keys = read_pending(args.pending)
    lines = [f"Generated by `python3 -m kotlane.datasheet` from {args.run}.", ""]
    for name in ("kotlane", "vcdl"):
        rows = read_config(ROOT / "signoff" / f"{name}.toml")
        lines += [f"**{name}**" + (" (the drawn line alone)" if name == "vcdl" else ""), ""]
        statuses = {**read_statuses(build / name / "report.json"),
                    **read_stretch_statuses(build / name / "spec" / "table.md", rows)}
        lines += results_table(name, rows, read_values(build / name / "spec" / "values.csv"), statuses,
                               pending_keys)
        lines.append("")

    jitter = read_printed(build / "kotlane" / "spec" / "model" / "tt" / "command.log", r"rj_\w+")
    jitter_lines = [f"Generated by `python3 -m kotlane.datasheet` from the model bench at tt in {args.run}.", ""]
    jitter_lines += jitter_table(jitter)

    values = read_values(build / "kotlane" / "spec" / "values.csv")
    flow = read_printed(build / "kotlane" / "spec" / "flow" / "tt" / "command.log", r"(power_tt_cfg\d+_mw|area_um2)")
    logic_mw = {float(re.search(r"cfg(\d+)", name).group(1)): value for name, value in flow.items()
                if name.startswith("power_tt")}
    drawn = json.loads((build / "vcdl" / "report.json").read_text())["figures"]["vcdl.area_um2"]
    texts = [path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))]
    sizes = area.cell_sizes((Path(os.environ["PDK_ROOT"]) / area.CELL_LEF).read_text())
    packing, others = area.estimate(area.read_subckts(texts), sizes, "kotlane", "vcdl", drawn)
    areas = [("drawn line with its coarse band (vcdl)", drawn, "LVS of the drawn layout"),
             ("control logic, standard cells", flow["area_um2"], "the flow bench, routed"),
             ("other analog blocks", sum(others.values()),
              f"estimate: device footprints times the drawn line's {packing:.2f}, MIM plates apart")]
    budget_lines = [f"Generated by `python3 -m kotlane.datasheet` from {args.run}.", ""]
    budget_lines += budget_tables(one_value(values, "power"), logic_mw, jitter["rj_ps"], areas)

    path = Path(args.datasheet)
    text = replace_between(path.read_text(), BEGIN, END, lines[:-1])
    text = replace_between(text, JITTER_BEGIN, JITTER_END, jitter_lines)
    text = replace_between(text, BUDGET_BEGIN, BUDGET_END, budget_lines)
    path.write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
