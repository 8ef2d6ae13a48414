"""Lock, static phase error, ripple jitter and power of the transistor loop."""
import os
import sys
from pathlib import Path

import numpy as np

from kotlane import measure

FREF = 600e6              # must match benches/loop.sp
RELEASE_CYCLES = 8
SETTLE_LIMIT = 160        # cycles after release, within the deck's 200
MEASURED_CYCLES = 32


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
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
    settled = measure.settle_index(errors, window=16, tol=1e-12,
                                   limit=min(SETTLE_LIMIT, len(errors) - MEASURED_CYCLES))
    window = slice(settled, settled + MEASURED_CYCLES)
    measured = errors[window]
    if len(measured) < MEASURED_CYCLES:
        raise measure.MeasureError(f"only {len(measured)} cycles after settling at {settled}")
    locked = measure.is_locked(errors[:settled + MEASURED_CYCLES])

    # POWER OVER THE MEASURED CYCLES
    t0, t1 = times[window][0], times[window][0] + MEASURED_CYCLES * period
    power = measure.mean_power(t, np.full_like(t, vdd), -wave["i(vdd)"], t0, t1)

    # FIRST DETECTOR EVENT AFTER RELEASE
    up_first = _first_after(t, wave["v(xdut.up)"], half, release)
    dn_first = _first_after(t, wave["v(xdut.dn)"], half, release)
    first_dn = 1 if dn_first < up_first else 0

    # TAP SPACING WITHOUT MISMATCH
    taps = [measure.crossings(t, wave[f"v(tap{k})"], half, "rise") for k in range(1, 9)]
    taps = [edges[(edges >= t0) & (edges <= t1)] for edges in taps]
    spacing = measure.spacing_error_pct(taps, period)

    vc = np.interp(times, t, wave["v(xdut.vc)"])
    np.savetxt(run_dir / "lock.csv", np.column_stack([np.arange(len(errors)), times, errors, vc]),
               header="cycle time_s error_s vc_v", fmt="%.6e")

    print(f"locked = {int(locked)}")
    print(f"settle_cycles = {settled}")
    print(f"spe_ps = {measure.static_phase_error(measured) * 1e12:.3f}")
    print(f"dj_ps = {measure.peak_to_peak(measured) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"first_event_dn = {first_dn}")
    print(f"vc_lock_v = {np.mean(vc[window]):.4f}")
    print(f"spacing_nominal_pct = {spacing:.3f}")


def _first_after(t, v, level, start):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > start]
    if len(edges) == 0:
        raise measure.MeasureError("no detector pulse after release")
    return edges[0]


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
