import os
import sys
from pathlib import Path

from kotlane import bench, fit
from kotlane.measure import MeasureError
from kotlane.tuning import (LINE_DECK, LINE_INCLUDES, TuningError, figures, inner_figures, line_deck_text,
                            read_table, read_window)

DECK_FIGURES = ["ratio_n_vc0v6", "ratio_p_vc0v6", "ratio_n_vc1v3", "ratio_p_vc1v3", "bias_power_uw", "vc_cap_ff",
                "low_trip_v", "in_low_trip_v", "in_high_release_v", "high_release_v"]


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    trips = fit.monitor_trips(fit.Runner(run_dir), vdd)
    text = line_deck_text(trips, os.environ.get("SIGNOFF_POINTS"))
    deck = bench.write_run_deck(run_dir, "line_run.sp", text, LINE_INCLUDES, LINE_DECK.name)
    bench.simulate(run_dir, deck, "line_run.log")

    printed = fit.read_figures((run_dir / "line_run.log").read_text(), DECK_FIGURES, "line_run.log")
    table = read_table(run_dir / "line_table.txt")
    result = figures(table)
    result.update(inner_figures(table, read_window(run_dir / "line_window.txt")))

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    for name, value in result.items():
        if name.endswith("_band"):
            print(f"{name} = {value:d}")
        else:
            print(f"{name} = {value:.4g}")
    print(f"cpu_bench_s = {bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TuningError, KeyError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
