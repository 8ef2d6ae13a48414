#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
CONFIG=benches/crossings.toml
CROSSINGS=ff_hot_low,tt_rc_high,tt_rc_low,ss_rc_low,ff_rc_high
BENCHES="line pump buffers clocks bias monitor detector"
OUT=build/crossings
DOC=doc/crossings.md
JOBS=3

# RUNS
# Each bench's status file keeps the commit it ran on and whether spice/ or benches/
# had changes not yet committed.
run_bench() {
  local bench=$1 start status
  start=$(date -u +%s)
  local commit changed
  commit=$(git rev-parse --short HEAD)
  changed=$(git status --porcelain -- spice benches | wc -l)
  "$SIGNOFF" sim "$CONFIG" "$bench" --corner "$CROSSINGS" -j "$JOBS" --out "$OUT/$bench" \
    > "$OUT/$bench.log" 2>&1
  status=$?
  printf 'start=%s\nend=%s\nstatus=%s\ncommit=%s\nchanged=%s\n' "$start" "$(date -u +%s)" \
    "$status" "$commit" "$changed" > "$OUT/$bench.status"
  cat "$OUT/$bench.log"
}

# With bench names as arguments only those are run again, and the note is rewritten
# from the last runs of all. --report rewrites the note without running anything.
if [ "${1:-}" != "--report" ]; then
  mkdir -p "$OUT"
  for bench in ${*:-$BENCHES}; do
    echo "== $bench at $CROSSINGS"
    run_bench "$bench"
  done
fi

# REPORT
# signoff sim exits with 1 for a missed row as well as for a failed run, so the
# report decides from the printed lines which runs could not run, and sets the exit status.
python3 - "$CONFIG" "$OUT" "$DOC" "$JOBS" "$CROSSINGS" $BENCHES <<'PY'
import csv
import re
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

config, out, doc, jobs, crossings, *benches = sys.argv[1:]
out = Path(out)
crossings = crossings.split(",")

TITLES = {
    "line": "Delay line",
    "pump": "Charge pump, buffer and loop filter",
    "buffers": "Tap, detector and reference buffers",
    "clocks": "Window sampler and divider",
    "bias": "Constant-gm bias",
    "monitor": "vc window monitor",
    "detector": "Phase-frequency detector",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
PRINTED = re.compile(rf"([A-Za-z_]\w*)=({NUMBER}(?:\.\.{NUMBER})?)(?:, |$| and \d+ more)")


def read_config(path, tables):
    data = tomllib.loads(Path(path).read_text())
    if "include" in data:
        read_config(data["include"], tables)
    for key in ("corner", "spec"):
        tables.setdefault(key, []).extend(data.get(key, []))
    if "name" in data:
        tables["name"] = data["name"]
    return tables


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 90)


def number(text):
    return [float(part) for part in text.split("..")]


def show(values):
    return "..".join(f"{value:.4g}" for value in values)


def verdict(row, values):
    low, high = row.get("min"), row.get("max")
    if any(low is not None and value < low for value in values):
        return "missed"
    if any(high is not None and value > high for value in values):
        return "missed"
    return "met"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    if row.get("corners"):
        text += f" ({', '.join(row['corners'])} only)"
    return text


def judged_at(row, crossing):
    if not row.get("corners"):
        return True
    own = {corners[name]["process"] for name in row["corners"] if name in corners}
    return corners[crossing]["process"] in own


def when(stamp):
    return datetime.fromtimestamp(int(stamp), timezone.utc).strftime("%Y-%m-%d %H:%M")


def read_status(bench):
    path = out / f"{bench}.status"
    if not path.exists():
        return None
    return dict(line.split("=", 1) for line in path.read_text().split())


def read_bench(bench):
    figures = {crossing: {} for crossing in crossings}
    failures, verdicts, values = {}, {}, {}
    log = out / f"{bench}.log"
    lines = log.read_text().splitlines() if log.exists() else []
    for line in lines:
        match = re.match(rf"^{bench} (\S+): (.*)$", line)
        if match and match.group(1) in figures:
            crossing, text = match.groups()
            if re.match(r"[A-Za-z_]\w*=", text):
                figures[crossing].update(
                    (name, number(value)) for name, value in PRINTED.findall(text))
            else:
                failures[crossing] = text.split("; see ")[0]
            continue
        match = re.match(r"^row (\S+), ([^:]+): (.*)$", line)
        if match:
            verdicts[match.group(1)] = match.group(2)

    # The printed line stops after some figures, so the run's own logs fill in the rest.
    for crossing in crossings:
        if crossing in failures:
            continue
        for name in ("run.log", "post.log", "command.log"):
            path = out / bench / "spec" / bench / crossing / name
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match and match.group(1) not in figures[crossing]:
                    figures[crossing][match.group(1)] = [float(match.group(2))]

    path = out / bench / "spec" / "values.csv"
    if path.exists():
        with path.open() as handle:
            for entry in csv.DictReader(handle):
                values[entry["row"], entry["where"]] = [float(entry["value"])]
    return figures, failures, verdicts, values, lines


tables = read_config(config, {})
rows = tables["spec"]
corners = {corner["name"]: corner for corner in tables["corner"]}
pending = set()
if Path("signoff/pending").exists():
    prefix = f"{tables.get('name', Path(config).stem)}:spec:"
    for line in Path("signoff/pending").read_text().splitlines():
        if line.startswith(prefix):
            pending.add(line.split()[0][len(prefix):])

runs, sections, broken, misses, open_misses, outside = [], [], [], [], [], []
spans = []
for bench in benches:
    status = read_status(bench)
    title = f"{TITLES.get(bench, bench)} (`{bench}`)"
    if status is None:
        runs.append(f"| {bench} | | | | | not run |")
        sections.append(f"## {title}\n\nThe bench was not run.\n")
        broken.append(f"`{bench}` was not run")
        continue

    figures, failures, verdicts, values, lines = read_bench(bench)
    spans += [int(status["start"]), int(status["end"])]
    minutes = (int(status["end"]) - int(status["start"])) / 60
    ran = [crossing for crossing in crossings if figures[crossing] and crossing not in failures]
    missing = [crossing for crossing in crossings if crossing not in ran]
    if int(status["status"]) > 1 and not missing:
        missing = crossings
    if not missing:
        result = "ran at every crossing"
    elif not ran:
        result = "failed at every crossing"
    else:
        result = f"failed at {', '.join(missing)}" if missing else "failed"
    commit = status.get("commit", "unknown")
    if status.get("changed", "0") != "0":
        commit += " with changes to spice/ or benches/"
    runs.append(f"| {bench} | {when(status['start'])} | {minutes:.1f} min | {commit} | "
                f"`{out}/{bench}` | {result} |")

    text = [f"## {title}", ""]
    own = [row for row in rows if row["figure"].split(".")[0] == bench]
    if own:
        text += ["| Row | Limit | " + " | ".join(crossings) + " | signoff |",
                 "|---|---|" + "---|" * len(crossings) + "---|"]
        for row in own:
            name = row["figure"].split(".", 1)[1]
            cells = []
            for crossing in crossings:
                if crossing in failures or not figures[crossing]:
                    cells.append("failed")
                    continue
                found = values.get((row["name"], crossing), figures[crossing].get(name))
                if found is None:
                    cells.append("no value")
                    misses.append(f"`{row['name']}` has no value at {crossing}")
                    continue
                result = verdict(row, found)
                unit = f" {row['unit']}" if row.get("unit") else ""
                item = (f"`{row['name']}` ({row['figure']}) is {show(found)}{unit} "
                        f"at {crossing}, against {limit(row)}")
                if not judged_at(row, crossing):
                    within = "within" if result == "met" else "outside"
                    cells.append(f"{show(found)} {within}, not judged")
                    if result == "missed":
                        outside.append(item)
                    continue
                cells.append(f"{show(found)} {result}")
                if result == "missed":
                    (open_misses if row["name"] in pending else misses).append(item)
            text.append(f"| `{row['name']}` | {limit(row)} | " + " | ".join(cells)
                        + f" | {verdicts.get(row['name'], 'no verdict printed')} |")
    else:
        names = []
        for crossing in crossings:
            names += [name for name in figures[crossing] if name not in names]
        text += ["No row judges this bench. The figures it printed:", "",
                 "| Figure | " + " | ".join(crossings) + " |",
                 "|---|" + "---|" * len(crossings)]
        for name in names:
            cells = ["failed" if crossing in failures or not figures[crossing]
                     else show(figures[crossing][name]) if name in figures[crossing] else ""
                     for crossing in crossings]
            text.append(f"| {name} | " + " | ".join(cells) + " |")

    for crossing in missing:
        reason = failures.get(crossing)
        if reason is None:
            tail = [line for line in lines if line.strip()][-1:] or ["no output"]
            reason = tail[0]
        text += ["", f"At {crossing} the run failed: {reason}"]
        broken.append(f"`{bench}` failed at {crossing}: {reason}")
    sections.append("\n".join(text) + "\n")

crossing_rows = []
for name in crossings:
    corner = corners[name]
    crossing_rows.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | "
                         f"{corner['temp']:g} C | {corner.get('res', 'typical')} |")

origin = "The commit column names the circuits and benches that each run used."
total = f"The runs span {(max(spans) - min(spans)) / 60:.0f} minutes from the first start to the last end." if spans else ""

intro = paragraph(f"""
We run each block's bench once, outside CI, at the crossings of process, supply,
temperature and passives that the specification's ranges allow and the five sign-off
corners leave out. Every run is on the schematic, with junction areas and estimated wire
loads, and goes through `signoff sim {config} BENCH --corner ...`, where `{config}` adds
the crossings to `signoff/kotlane.toml`. The loop bench is not a block bench and is not
run here.""")
scope = paragraph("""
`signoff sim` judges each row at every crossing it is given. A row that the configuration
limits to some corners is judged here only at the crossings that share the process of one
of those corners, and its figures at the other crossings are shown for information. The
signoff column gives the verdict that `signoff sim` printed over all five crossings.""")
record = paragraph(f"""
Each bench ran at all five crossings in one call on {jobs} cores, in the order below.
{origin} {total} A run folder holds each run's deck, cells and logs.""")

head = f"""# Block benches at the crossings

This note is generated by `benches/crossings.sh` (`make crossings`).

{intro}

{scope}

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
{chr(10).join(crossing_rows)}

## Runs

{record}

| Bench | Started (UTC) | Wall time | Commit | Folder | Result |
|---|---|---|---|---|---|
{chr(10).join(runs)}

## Findings

"""
groups = [
    ("Runs that failed:", broken),
    ("Rows missed at the crossings:", misses),
    ("Rows missed that already stand open in `signoff/pending`:", open_misses),
    ("Figures outside a row at crossings that the row does not cover (for information):", outside),
]
findings = [f"{title}\n\n" + "".join(f"- {item}\n" for item in items)
            for title, items in groups if items]
if not broken and not misses and not open_misses:
    findings.insert(0, "Every bench ran at every crossing, and every row that applies was met.\n")
head += "\n".join(findings)

Path(doc).write_text(head + "\n" + "\n".join(sections))
print(f"wrote {doc}")
sys.exit(1 if broken else 0)
PY
