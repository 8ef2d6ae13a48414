import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
WRAPPER = str(ROOT / "model" / "kotlane_ctrl_cosim.sv")


def tool(name, *arguments, cwd=ROOT):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")
    result = subprocess.run([name, *arguments], cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_sources_present():
    names = {Path(path).name for path in RTL}
    assert {"sync.sv", "start_ctrl.sv", "band_search.sv", "lock_detect.sv",
            "kotlane_regs.sv", "kotlane_ctrl.sv"} <= names


# LINT
@pytest.mark.parametrize("top, sources", [
    ("kotlane_ctrl", RTL),
    ("kotlane_ctrl_cosim", [WRAPPER, *RTL]),
])
def test_verilator_lint_is_clean(top, sources):
    status, output = tool("verilator", "--lint-only", "-Wall", "--top-module", top, *sources)
    assert status == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_icarus_compiles_cleanly(tmp_path):
    status, output = tool("iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "ctrl.vvp"), *RTL)
    assert status == 0, output
    assert not re.search(r"(warning|error|sorry)", output, re.I), output


# SYNTHESIS
def test_yosys_synthesis(tmp_path):
    script = f"read_slang {' '.join(RTL)}; synth -top kotlane_ctrl; stat"
    status, output = tool("yosys", "-p", script, cwd=tmp_path)
    assert status == 0, output
    assert not re.search(r"^(ERROR|Warning):", output, re.M), output

    # Last statistics block: every flop must carry the asynchronous reset, and no latch may appear
    stats = output[output.rindex("=== kotlane_ctrl ==="):]
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$_\w+)", stats, re.M))
    flops = {name: count for name, count in cells.items() if name.startswith("$_DFF")}
    assert sum(flops.values()) > 100, cells
    assert all(re.match(r"\$_DFFE?_PN[01]", name) for name in flops), flops
    assert not any("LATCH" in name for name in cells), cells


# SEARCH RULE
# The trace of tests/cases/search_rule_tb.sv on a stand-in for vc. Levels per band are
# 0 under the low trip, 1 under the inner low trip, 2 inside the inner pair, 3 above the
# inner high trip and 4 above the high trip.
RULE_BENCH = ROOT / "tests" / "cases" / "search_rule_tb.sv"
SEARCH_START = ["PARK 0", "TRIAL 0", "PARK 0", "TRIAL 0"]   # reset, then the scenario's restart
FORCED_START = ["PARK 0", "TRIAL 0"]


@pytest.fixture(scope="module")
def rule_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule")
    status, output = tool("iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "rule.vvp"),
                          str(RULE_BENCH), *RTL)
    assert status == 0, output
    assert not re.search(r"(warning|error|sorry)", output, re.I), output
    return folder / "rule.vvp"


def trace(bench, *arguments):
    """Steps as 'STATE BAND', fallback memory of each step, and STATUS at the end."""
    status, output = tool("vvp", "-n", str(bench), *arguments)
    assert status == 0, output
    lines = output.strip().splitlines()
    assert lines and lines[-1] == "done", output
    steps, memory, word = [], [], None
    for line in lines[:-1]:
        fields = line.split()
        if fields[0] == "step":
            steps.append(f"{fields[1]} {fields[2]}")
            memory.append(int(fields[3]))
        elif line.startswith("status = "):
            word = int(fields[2])
        else:
            pytest.fail(f"line not understood: {line!r}")
    start = FORCED_START if any(argument.startswith("+force=") for argument in arguments) else SEARCH_START
    assert steps[:len(start)] == start, steps
    assert word is not None, output
    return steps[len(start):], memory[len(start):], word


def test_return_to_the_faster_band(rule_bench):
    # Band 1 left on vc_in_low alone, band 2 above the high trip: back to band 1, kept at once
    steps, memory, status = trace(rule_bench, "+first=0142", "+again=0142")
    assert steps == ["PARK 1", "TRIAL 1", "PARK 2", "TRIAL 2", "RETURN 1", "KEPT 1", "LOCKED 1"]
    assert memory == [0, 0, 1, 1, 1, 1, 1]
    assert status == 0x80 | 1 << 3 | 1   # margin_low, band 1, lock


def test_no_return_with_the_memory_clear(rule_bench):
    # Band 1 left on vc_low: band 2 above the high trip is kept and times out
    steps, memory, status = trace(rule_bench, "+first=0042")
    assert steps == ["PARK 1", "TRIAL 1", "PARK 2", "TRIAL 2", "KEPT 2", "PARK 3", "TRIAL 3", "KEPT 3",
                     "LOCKED 3"]
    assert set(memory) == {0}
    assert status == 3 << 3 | 1


def test_memory_follows_the_band_just_left(rule_bench):
    # Band 0 left on vc_in_low sets it, band 1 left on vc_low clears it before band 2
    steps, memory, _ = trace(rule_bench, "+first=1042")
    assert steps[:4] == ["PARK 1", "TRIAL 1", "PARK 2", "TRIAL 2"]
    assert memory[:4] == [1, 1, 0, 0]
    assert "RETURN 1" not in steps and steps[-1] == "LOCKED 3"


@pytest.mark.parametrize("again, after", [
    ("0042", ["PARK 2", "TRIAL 2", "KEPT 2", "PARK 3", "TRIAL 3", "KEPT 3", "LOCKED 3"]),   # timeout
    ("0022", ["PARK 2", "TRIAL 2", "KEPT 2", "LOCKED 2"]),                                 # lock in 2
])
def test_returned_band_failing_clears_the_memory(rule_bench, again, after):
    # The returned band 1 is under the low trip on its second visit, so its wait ends on vc_low
    steps, memory, _ = trace(rule_bench, "+first=0142", f"+again={again}")
    assert steps[:6] == ["PARK 1", "TRIAL 1", "PARK 2", "TRIAL 2", "RETURN 1", "KEPT 1"]
    assert steps[6:] == after
    assert steps.count("RETURN 1") == 1
    assert memory[6:] == [0] * len(after)


@pytest.mark.parametrize("first, band, margin", [
    ("0001", 3, 0x80),   # band 3 kept under the inner low trip
    ("0012", 3, 0),      # band 2 left on vc_in_low
    ("0032", 2, 0x80),   # band 2 kept above the inner high trip
    ("0022", 2, 0),
    ("2222", 0, 0),
])
def test_margin_low(rule_bench, first, band, margin):
    steps, _, status = trace(rule_bench, f"+first={first}", f"+again={first}")
    assert steps[-1] == f"LOCKED {band}"
    assert status == margin | band << 3 | 1


@pytest.mark.parametrize("first, drop, after", [
    ("0022", 1, ["PARK 3", "TRIAL 3", "KEPT 3", "LOCKED 3"]),   # vc_low: next slower band
    ("0022", 2, ["PARK 0", "TRIAL 0", "PARK 1", "TRIAL 1", "PARK 2", "TRIAL 2", "KEPT 2", "LOCKED 2"]),
    ("0002", 1, ["FAIL 3"]),                                     # vc_low in band 3
])
def test_relock_band(rule_bench, first, drop, after):
    steps, _, status = trace(rule_bench, f"+first={first}", f"+again={first}", f"+drop={drop}")
    locked = steps.index(f"LOCKED {first.index('2')}")
    assert steps[locked + 1:] == after
    assert status & 0x40   # lol


def test_forced_band_relocks_in_itself(rule_bench):
    steps, _, _ = trace(rule_bench, "+first=0022", "+force=2", "+drop=1")
    assert steps == ["PARK 2", "FORCED 2", "LOCKED 2", "PARK 2", "FORCED 2", "LOCKED 2"]


# CONFIGURATION CROSSING
# 100 restarts forcing band 3 over a search, each with a LOCKCFG write that flips every
# bit, under the synchronisers' random one-cycle skew. Before the handshake this bench
# counted 268 violations.
def test_configuration_crosses_whole(tmp_path):
    status, output = tool("iverilog", "-g2012", "-Wall", "-Wno-timescale", "-DKOTLANE_SYNC_SKEW",
                          "-o", str(tmp_path / "handshake.vvp"),
                          str(ROOT / "tests" / "cases" / "handshake_tb.sv"), *RTL)
    assert status == 0, output
    status, output = tool("vvp", "-n", str(tmp_path / "handshake.vvp"))
    assert status == 0, output
    assert output.strip().splitlines()[-3:] == ["restarts = 200", "violations = 0", "done"], output


def test_skew_model_lints_cleanly():
    status, output = tool("verilator", "--lint-only", "-Wall", "-DKOTLANE_SYNC_SKEW", "--top-module",
                          "kotlane_ctrl", *RTL)
    assert status == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


# HARMONIC CHECK IN THE LOCK DETECTOR
# A line that pairs its edges for 2T shows no early or late, so only order_ok keeps it
# from locking.
def test_lock_needs_order_ok(tmp_path):
    bench = ROOT / "tests" / "cases" / "lock_detect_tb.sv"
    status, output = tool("iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(tmp_path / "lock.vvp"),
                          str(bench), str(ROOT / "rtl" / "lock_detect.sv"))
    assert status == 0, output
    status, output = tool("vvp", "-n", str(tmp_path / "lock.vvp"))
    assert status == 0, output
    lines = output.strip().splitlines()
    assert lines and lines[-1] == "done", output
    counts = dict(re.fullmatch(r"(\w+) = (\d+)", line).groups() for line in lines[:-1])
    assert int(counts["found_without_order_ok"]) == 0, "lock found with order_ok low"
    assert int(counts["found_with_order_ok"]) == 1, output
    assert int(counts["lost_with_order_ok"]) == 0, output
    assert int(counts["lost_without_order_ok"]) >= 1, "lock kept with order_ok low"
