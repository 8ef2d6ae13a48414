import os
import sys
from pathlib import Path

from kotlane import bench, fit
from kotlane.measure import MeasureError
from kotlane.tuning import TuningError, deck_window, figures, inner_figures, read_table, read_window

DECK = bench.ROOT / "benches" / "line.sp"
INCLUDES = 8
POINTS = ".param points=2\n"   # the deck's default, two points a band
DECK_FIGURES = ["ratio_n_vc0v6", "ratio_p_vc0v6", "ratio_n_vc1v3", "ratio_p_vc1v3", "bias_power_uw", "vc_cap_ff",
                "low_trip_v", "in_low_trip_v", "in_high_release_v", "high_release_v"]


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    points = os.environ.get("SIGNOFF_POINTS", "2")

    # WINDOW
    # The trips are measured on the monitor alone, on the fit's ramp at the slew rate of a
    # search. The line deck's own monitor runs keep the whole line in the matrix through
    # the slow ramps, which took about two thirds of the bench's time.
    trips = fit.monitor_trips(fit.Runner(run_dir), vdd)
    text = bench.set_params(DECK.read_text(), {"trips": 1, **deck_window(trips)}, DECK.name)
    if text.count(POINTS) != 1:
        raise MeasureError(f"{DECK.name}: no single '{POINTS.strip()}'")
    text = text.replace(POINTS, f".param points={points}\n")
    deck = bench.write_run_deck(run_dir, "line_run.sp", text, INCLUDES, DECK.name)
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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TuningError, KeyError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
