import os
import sys
from pathlib import Path

from kotlane import bench, measure, spacing

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "spacing.sp"

FREF = 600e6              # must match the deck
LEAD = 0.2e-9             # first reference edge, as in the deck
EDGE = 9                  # rising edge measured at every point, from 0, as in the deck
FINE = 7.5                # fine steps from this reference edge, as in the deck
STOP = 10.6               # end of each point's run in periods after LEAD, as in the deck
STEADY = 0.002            # largest change of line delay from the edge before, share of T
NEAR = 0.01               # B within this share of T needs no point C, as in the deck

# LINE BANDS
# Band that holds T/8 at 600 MHz and its cell delay at the two ends of the monitor's
# window, from the line bench (line_table.txt) on the extracted line at each corner.
# vc_first and slope_ps_v are vc at D = T and the line delay slope there, from this
# bench without mismatch (vc_at_t_v and slope_ps_v in its output).
#            band  fast_ps  vc_fast  slow_ps  vc_slow  vc_first  slope_ps_v
BANDS = {
    "ss":      (0,   176.2,   1.208,   288.3,   0.565,   0.897,   -1100.7),
    "ss_cold": (0,   177.7,   1.208,   341.0,   0.564,   0.957,   -1379.4),
}


def choose_band(corner, period):
    if corner not in BANDS:
        raise measure.MeasureError(f"no band is set for corner {corner!r}")
    band, fast_ps, vc_fast, slow_ps, vc_slow, vc_first, slope_ps_v = BANDS[corner]
    cell_ps = period / measure.TAPS * 1e12
    if not fast_ps <= cell_ps <= slow_ps:
        raise measure.MeasureError(
            f"band {band} at {corner} spans {fast_ps} to {slow_ps} ps, which does not hold T/8 = {cell_ps:.1f} ps"
        )
    if not min(vc_fast, vc_slow) <= vc_first <= max(vc_fast, vc_slow):
        raise measure.MeasureError(f"first vc {vc_first} V at {corner} lies outside band {band}'s window")
    if not slope_ps_v < 0:
        raise measure.MeasureError(f"line delay slope {slope_ps_v} ps/V at {corner} must be negative")
    return band, vc_first, slope_ps_v * 1e-12


def write_deck(run_dir, band, vc_first, slope):
    values = {"band0": band & 1, "band1": band >> 1, "vcfirst": f"{vc_first:.4f}", "slope": f"{slope:.4e}"}
    text = bench.set_params(DECK.read_text(), values, DECK.name)
    return bench.write_run_deck(run_dir, "spacing_run.sp", text, 1, DECK.name)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1.0 / FREF
    band, vc_first, slope = choose_band(corner, period)

    deck = write_deck(run_dir, band, vc_first, slope)
    bench.simulate(run_dir, deck, deck.with_suffix(".log").name)

    # POINTS A, B AND C
    # Each point must be settled and have held its vc through its fine steps.
    window = (LEAD + FINE * period, LEAD + STOP * period)
    points, steps = [], []
    for name in "abc":
        path = run_dir / f"spacing_{name}.txt"
        if name == "c" and not path.exists():
            break
        edges, control = spacing.read_run(path, vdd, window[1])
        vc = spacing.control_in(control, *window)
        step = spacing.delay_step(edges, EDGE, period)
        if abs(step) > STEADY * period:
            raise measure.MeasureError(
                f"line delay at vc {vc:.4f} V moved {step * 1e12:.2f} ps from edge {EDGE - 1} to {EDGE}, not steady"
            )
        delay, pairs = spacing.line_point(edges, EDGE, period)
        points.append((vc, delay, pairs))
        steps.append(abs(step))
    if abs(points[0][0] - vc_first) > 1e-4:
        raise measure.MeasureError(f"point A ran at vc {points[0][0]:.4f} V, not at {vc_first} V")
    needs_c = abs(points[1][1] - period) > NEAR * period
    if needs_c != (len(points) == 3):
        raise measure.MeasureError(
            f"B is {(points[1][1] / period - 1) * 100:+.2f} % from T and the run holds {len(points)} points"
        )

    vc_at_t, pairs, slope_at_t = spacing.to_period(points, period, NEAR)
    figures = spacing.figures(pairs, period)
    print(f"band = {band}")
    print(f"runs = {len(points)}")
    print(f"vc_at_t_v = {vc_at_t:.4f}")
    print(f"slope_ps_v = {slope_at_t * 1e12:.1f}")
    print(f"miss_a_pct = {(points[0][1] / period - 1) * 100:.3f}")
    print(f"miss_b_pct = {(points[1][1] / period - 1) * 100:.3f}")
    print(f"error_pct = {figures['error_pct']:.4f}")
    print(f"sigma_pct = {figures['sigma_pct']:.4f}")
    print(f"worst_pair = {figures['worst_pair']}")
    print(f"settle_ps = {max(steps) * 1e12:.3f}")
    for k, value in enumerate(pairs, 1):
        print(f"spacing{k}_ps = {value * 1e12:.3f}")
    print(f"cpu_bench_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        sys.exit(1)
