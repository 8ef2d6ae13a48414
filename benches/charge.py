import os
import sys
from pathlib import Path

import numpy as np

from kotlane import bench, charge, fit, model
from kotlane.measure import MeasureError

REFERENCES = (600e6, 300e6)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = fit.Runner(run_dir)

    # LOCK POINTS
    # The band and vc that the search keeps at each reference, from the fitted tables.
    trips = fit.monitor_trips(runner, vdd)
    bands = fit.line_table(runner, vdd)
    runner.run("pump", "pump.sp")
    pump = fit.pump_table(run_dir / "pump.txt")

    # CHARGE AGAINST ERROR
    figures, linearity, zeros = {}, [], []
    for fref in REFERENCES:
        name = f"{fref / 1e6:g}"
        kept = model.search_band({"vdd": vdd, "trips_v": trips, "bands": bands}, fref)
        curve = fit.pump_curve(runner, vdd, kept.band, kept.vc, 1.0 / fref, f"charge{name}")
        dc = float(np.mean([np.interp(kept.vc, pump["vc"], pump[key]) for key in ("up_ua", "dn_ua")]))
        figures.update({
            f"band{name}": kept.band, f"vc{name}_v": curve["vc_v"], f"zero{name}_ps": curve["offset_ps"],
            f"near{name}_ua": curve["gain_ua"], f"chord_up{name}_ua": curve["chord_up_ua"],
            f"chord_dn{name}_ua": curve["chord_dn_ua"], f"linearity_up{name}": curve["linearity_up"],
            f"linearity_dn{name}": curve["linearity_dn"], f"dc{name}_ua": dc,
            f"gain_over_dc{name}": curve["gain_ua"] / dc, f"runs{name}": curve["runs"],
            f"rise{name}_ps": curve["rise_ps"], f"fall{name}_ps": curve["fall_ps"],
        })
        linearity += [curve["linearity_up"], curve["linearity_dn"]]
        zeros.append(curve["offset_ps"])

    figures["linearity"] = charge.worst_ratio(linearity)
    figures["zero_ps"] = charge.worst_magnitude(zeros)
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for part, seconds in runner.costs.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_bench_s = {bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"charge: {error}", file=sys.stderr)
        sys.exit(1)
