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
