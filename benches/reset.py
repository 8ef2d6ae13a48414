import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_tb.sv"
RTL = ROOT / "rtl"

# Every scenario of the testbench, in its order
SCENARIOS = (
    "park", "trial", "band1", "band2", "band3", "kept", "locked", "loss_of_lock",
    "fail", "fail_high", "forced_band", "preset_start", "reference_loss", "returned",
    "returned_kept", "margin_low", "handshake", "disabled",
)
FIGURES = (
    "enum_states", "enum_states_reset", "states_reset", "states_failed",
    "wrong_values", "other_errors", "unknowns",
)
RESULTS = ("pass", "fail", "unreached")


class ResetError(Exception):
    pass


# LOG
def parse_log(text):
    """Read the testbench's log into its state lines and figures; anything else is an error."""
    states, figures, errors, done = {}, {}, [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if done:
            raise ResetError(f"line {number} follows 'done': {line!r}")
        if line == "done":
            done = True
        elif line.startswith("error: "):
            errors.append(line)
        elif line.startswith("state "):
            fields = line.split()
            if len(fields) != 4 or fields[3] not in RESULTS:
                raise ResetError(f"line {number} is not a state line: {line!r}")
            scenario, state, result = fields[1:]
            if scenario in states:
                raise ResetError(f"scenario {scenario} reported twice")
            states[scenario] = (state, result)
        else:
            match = re.fullmatch(r"(\w+) = (-?\d+)", line)
            if not match:
                raise ResetError(f"line {number} not understood: {line!r}")
            name, value = match.group(1), int(match.group(2))
            if name == "seed":
                continue
            if name not in FIGURES or name in figures:
                raise ResetError(f"line {number}: unexpected or repeated figure {name}")
            figures[name] = value
    if not done:
        raise ResetError("the log ends before 'done'")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ResetError(f"figures missing from the log: {', '.join(missing)}")
    return states, figures, errors


def problems(states, figures):
    """Reasons to fail the bench outright; unknown outputs alone are left to the row."""
    found = []
    for scenario in SCENARIOS:
        if scenario not in states:
            found.append(f"scenario {scenario} missing")
        elif states[scenario][1] == "unreached":
            found.append(f"scenario {scenario} never reached {states[scenario][0]}")
    extra = sorted(set(states) - set(SCENARIOS))
    if extra:
        found.append(f"unknown scenarios {', '.join(extra)}")
    if figures["enum_states_reset"] < figures["enum_states"]:
        found.append(f"{figures['enum_states_reset']} of {figures['enum_states']} states reset in")
    if figures["states_reset"] != len(SCENARIOS):
        found.append(f"states_reset = {figures['states_reset']}, expected {len(SCENARIOS)}")
    for name in ("wrong_values", "other_errors"):
        if figures[name] != 0:
            found.append(f"{name} = {figures[name]}")
    return found


# TOOLS
def run(command, cwd, log):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ResetError(f"{command[0]} not found: {error}")
    output = result.stdout + result.stderr
    (Path(cwd) / log).write_text(output)
    if result.returncode != 0:
        raise ResetError(f"{command[0]} exited {result.returncode}: {output.strip()[-400:]}")
    return result.stdout, output


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="kotlane_reset_")
    sources = sorted(RTL.glob("*.sv"))
    if not sources or not BENCH.is_file():
        raise ResetError(f"no RTL under {RTL} or no {BENCH.name}")

    # Icarus prints 'sorry' for a construct it simulates only in part.
    _, output = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "reset.vvp",
                     str(BENCH), *map(str, sources)], run_dir, "compile.log")
    if re.search(r"\b(error|sorry)\b", output, re.I):
        raise ResetError(f"iverilog reported: {output.strip()[:400]}")

    log, _ = run(["vvp", "-n", "reset.vvp"], run_dir, "reset.log")
    states, figures, errors = parse_log(log)

    for scenario in SCENARIOS:
        if scenario in states:
            state, result = states[scenario]
            print(f"reset in {scenario} ({state}): {result}")
    for line in errors[:20]:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")

    found = problems(states, figures)
    for problem in found:
        print(f"reset: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
