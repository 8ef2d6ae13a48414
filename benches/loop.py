import os
import sys
from pathlib import Path

import numpy as np

from kotlane import bench, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"

FREF = 600e6              # must match the deck
MEASURED_CYCLES = 32
SETTLE_LIMIT = 160        # cycles after release, of the deck's 200

# Band that the search keeps at 600 MHz and a preset vc for a cell delay near 189 ps,
# both read log-linearly from the line bench's band ends at each corner. The loop then
# starts 175 to 224 ps of line delay short of T.
START = {
    "tt": (1, 1.166),
    "ss": (0, 1.065),
    "ff": (1, 0.828),
    "ss_cold": (0, 1.128),
    "ff_hot": (1, 0.879),
}


def write_deck(run_dir, corner):
    if corner not in START:
        raise measure.MeasureError(f"no band is set for corner {corner!r}")
    band, preset = START[corner]
    text = bench.set_params(DECK.read_text(), {"band0": band & 1, "band1": band >> 1, "vpreset": preset},
                            DECK.name)
    return bench.write_run_deck(run_dir, "loop_run.sp", text, 2, DECK.name), band


def evaluate(run_dir, vdd):
    period = 1.0 / FREF
    wave = measure.read_wrdata(run_dir / "loop.txt")
    t = wave["time"]
    half = vdd / 2

    # EDGES AND ERRORS
    n0 = measure.crossings(t, wave["v(xdut.n0)"], half, "rise")
    n8 = measure.crossings(t, wave["v(xdut.n8)"], half, "rise")
    times, errors = measure.cycle_errors(n0, n8)
    release = measure.crossings(t, wave["v(xdut.pd_en)"], half, "rise")[0]
    after = times > release
    times, errors = times[after], errors[after]

    # SETTLING BY COUNT
    # The last 32 cycles of the run are measured, so a loop that is still ringing after
    # its first settled window is not measured on the ring's turning point.
    settled = measure.settle_index(errors, window=16, tol=1e-12,
                                   limit=min(SETTLE_LIMIT, len(errors) - MEASURED_CYCLES))
    window = slice(len(errors) - MEASURED_CYCLES, len(errors))
    measured = errors[window]
    # The monitor's outer flags must stay low too, or the logic would see a band edge.
    t_window = (times[window][0], times[window][-1])
    inside = (t >= t_window[0]) & (t <= t_window[1])
    flags_low = all(np.all(wave[name][inside] < half) for name in ("v(vc_low)", "v(vc_high)"))
    locked = measure.is_locked(errors) and flags_low

    # POWER OVER THE MEASURED CYCLES
    t0 = times[window][0]
    t1 = t0 + (MEASURED_CYCLES - 1) * period
    power = measure.mean_power(t, np.full_like(t, vdd), -wave["i(vdd)"], t0, t1)

    # FIRST DETECTOR EVENT AFTER RELEASE
    up_first = first_after(t, wave["v(xdut.up)"], half, release)
    dn_first = first_after(t, wave["v(xdut.dn)"], half, release)

    # TAP SPACING WITHOUT MISMATCH
    taps = [measure.crossings(t, wave[f"v(tap{k})"], half, "rise") for k in range(1, 9)]
    taps = [edges[(edges >= t0) & (edges <= t1)] for edges in taps]
    spacing = measure.spacing_error_pct(taps, period)

    vc = np.interp(times, t, wave["v(xdut.vc)"])
    np.savetxt(run_dir / "lock.csv", np.column_stack([np.arange(len(errors)), times, errors, vc]),
               header="cycle time_s error_s vc_v", fmt="%.6e")

    return {
        "locked": int(locked),
        "window_ok": int(flags_low),
        "settle_cycles": settled,
        "spe_ps": measure.static_phase_error(measured) * 1e12,
        "dj_ps": measure.peak_to_peak(measured) * 1e12,
        "power_mw": power * 1e3,
        "first_event_dn": int(dn_first < up_first),
        "vc_lock_v": float(np.mean(vc[window])),
        "spacing_nominal_pct": spacing,
    }


def first_after(t, v, level, start):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > start]
    if len(edges) == 0:
        raise measure.MeasureError("no detector pulse after release")
    return edges[0]


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck, band = write_deck(run_dir, corner)
    bench.simulate(run_dir, deck, "ngspice.log")
    figures = evaluate(run_dir, vdd)
    print(f"band = {band}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
