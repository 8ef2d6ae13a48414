import os
import sys
from pathlib import Path

from kotlane import bench
from kotlane.measure import MeasureError
from kotlane.tuning import TuningError, figures, read_table, slowdown_pct

DECK = bench.ROOT / "benches" / "line.sp"
INCLUDES = 8


def band_table(run_dir, view):
    """Band ends of the line bench on the drawn line's netlist or on its schematic."""
    folder = Path(run_dir) / view
    folder.mkdir(exist_ok=True)
    deck = bench.write_run_deck(folder, "line.sp", DECK.read_text(), INCLUDES, DECK.name,
                                netlist=(view == "extracted"))
    bench.simulate(folder, deck, "line.log")
    return read_table(folder / "line_table.txt")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("vcdl_line: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        extracted = band_table(run_dir, "extracted")
        schematic = band_table(run_dir, "schematic")
        result = figures(extracted)
        slowdown = slowdown_pct(extracted, schematic)
    except (MeasureError, TuningError) as error:
        print(f"vcdl_line: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    for (band, end), value in slowdown.items():
        print(f"slowdown_band{band}_{end}_pct = {value:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
