import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from kotlane import flow
from kotlane.flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "kotlane_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
POWER = ROOT / "flow" / "power.tcl"
TYPICAL = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
VARIABLES = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


# FLOW

def make_command(flow_home, work, *arguments):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *arguments]


def flow_variables(flow_home, work):
    """The flow's own values of the variables that the timing sessions need."""
    command = make_command(flow_home, work, "-s", *(f"print-{name}" for name in VARIABLES))
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print- exited {result.returncode}: {result.stderr.strip()[-400:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in VARIABLES:
            values[name] = value.strip()
    missing = [name for name in VARIABLES if not values.get(name)]
    if missing:
        raise FlowError(f"the flow has no value for {', '.join(missing)}")
    if values["CORNERS"].split() != list(flow.CORNERS):
        raise FlowError(f"the flow's corners are {values['CORNERS']!r}, not {' '.join(flow.CORNERS)}")
    return values


def run_flow(flow_home, work, values):
    target = Path(values["LOG_DIR"]) / "6_report.log"
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(make_command(flow_home, work, str(target)), cwd=work,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}:\n{tail(log)}")


def run_session(work, script, log_name, what, **variables):
    """One OpenROAD session on the routed design; returns its log's text."""
    environment = dict(os.environ, FLOW_SDC=str(SDC), **variables)
    log = work / log_name
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=work,
                                env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the {what} session exited {result.returncode}:\n{tail(log)}")
    return log.read_text(errors="replace")


def run_timing(work, values, corner):
    text = run_session(work, TIMING, f"timing_{corner}.log", f"timing at {corner}", FLOW_CORNER=corner,
                       FLOW_LIBERTY=values[f"{corner.upper()}_LIB_FILES"], FLOW_RESULTS=values["RESULTS_DIR"])
    return flow.parse_session(text, corner)


def run_power(work, values):
    liberty = Path(os.environ.get("PDK_ROOT", "")) / TYPICAL
    if not liberty.is_file():
        raise FlowError(f"typical Liberty not found: {liberty}")
    text = run_session(work, POWER, "power_tt.log", "power", FLOW_LIBERTY=str(liberty),
                       FLOW_RESULTS=values["RESULTS_DIR"])
    return flow.parse_operating_power(text)


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="kotlane_flow_")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME does not hold the flow's Makefile: {flow_home!r}")
    flow_home = Path(flow_home)
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")

    # The flow starts from an empty folder, so make finds nothing up to date.
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = flow_variables(flow_home, work)
    run_flow(flow_home, work, values)
    sessions = {corner: run_timing(work, values, corner) for corner in flow.CORNERS}
    operating = run_power(work, values)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)

    markers = flow.worst(sessions)["violations"]
    routed = flow.router_violations(read(Path(values["LOG_DIR"]) / "5_2_route.json"))
    if routed != markers:
        raise FlowError(f"the router's last count is {routed} violations, the routed database holds "
                        f"{markers} markers")
    cells, area = flow.logic_size(read(Path(values["LOG_DIR"]) / "6_report.json"))
    totals = flow.parse_power(read(Path(values["REPORTS_DIR"]) / "6_finish.rpt"))
    for line in flow.summary(sessions, totals, cells, area, cpu, operating):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
