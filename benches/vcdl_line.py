import os
import sys
from pathlib import Path

from kotlane import bench, fit
from kotlane.measure import MeasureError
from kotlane.tuning import (LINE_DECK, LINE_INCLUDES, TuningError, figures, line_deck_text, read_table,
                            slowdown_pct)

# FASTEST POINT ONLY
# The sign-off row needs band 0 at the window's fast end, so the band loop and the
# point loop of the line bench are cut to their first pass. The monitor's high release
# sets that end, and it is measured on the monitor alone, as in the loop's line bench.
CUTS = {
    "foreach band 0 1 2 3\n": "foreach band 0\n",
    "  while index < total\n": "  while index < 1\n",
}


def fast_deck_text(trips):
    text = line_deck_text(trips)
    for old, new in CUTS.items():
        if text.count(old) != 1:
            raise MeasureError(f"{LINE_DECK.name}: no single '{old.strip()}' to cut the run to band 0's fast end")
        text = text.replace(old, new)
    return text


def read_fast_end(path):
    """Window end and cell delay of band 0's fast end, the one point of a cut run."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if not lines or lines[0] != ["band", "vc", "delay_ps"]:
        raise MeasureError(f"{path}: no 'band vc delay_ps' header")
    if len(lines) != 2 or len(lines[1]) != 3 or lines[1][0] != "0":
        raise MeasureError(f"{path}: expected one point of band 0, found {len(lines) - 1} lines")
    try:
        vc, delay = float(lines[1][1]), float(lines[1][2])
    except ValueError:
        raise MeasureError(f"{path}: not a measured point: {' '.join(lines[1])}") from None
    if not (0 < vc < 2 and 0 < delay < 1e4):
        raise MeasureError(f"{path}: point out of range: vc {vc} V, {delay} ps")
    return vc, delay


def compare_mode():
    text = os.environ.get("SIGNOFF_COMPARE", "0")
    try:
        return float(text) != 0
    except ValueError:
        raise MeasureError(f"compare={text!r} is not a number") from None


def run(run_dir, view, text):
    folder = Path(run_dir) / view
    folder.mkdir(exist_ok=True)
    deck = bench.write_run_deck(folder, "line.sp", text, LINE_INCLUDES, LINE_DECK.name,
                                netlist=(view == "extracted"))
    bench.simulate(folder, deck, "line.log")
    return folder / "line_table.txt"


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("vcdl_line: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        # The window comes from the monitor alone, and serves both netlists.
        trips = fit.monitor_trips(fit.Runner(run_dir), float(os.environ["SIGNOFF_VDD"]))

        # EXTRACTED AGAINST SCHEMATIC
        # Outside sign-off (--at compare=1): every band end on both netlists.
        if compare_mode():
            extracted = read_table(run(run_dir, "extracted", line_deck_text(trips)))
            schematic = read_table(run(run_dir, "schematic", line_deck_text(trips)))
            result = figures(extracted)
            for (band, end), value in slowdown_pct(extracted, schematic).items():
                result[f"slowdown_band{band}_{end}_pct"] = value
        else:
            vc, delay = read_fast_end(run(run_dir, "extracted", fast_deck_text(trips)))
            result = {"delay_min_ps": delay, "vc_fast_v": vc}
    except (MeasureError, TuningError) as error:
        print(f"vcdl_line: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_bench_s = {bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
