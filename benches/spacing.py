import os
import sys
from pathlib import Path

from kotlane import bench, measure, spacing

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "spacing.sp"

FREF = 600e6              # must match the deck
SETTLE_CYCLES = 8         # a settling run stops at this reference edge, as in the deck
LEAD = 0.2e-9             # reference delay of a settling run, as in the deck
MEASURE_CYCLES = 2.75     # to the tap1 edge that closes the wrap, as in the deck
EDGE = 1                  # rising edge measured in a measure run, from 0 (edge 9 from the start)
STEADY = 0.002            # largest change of line delay from the edge before, share of T
VC_STEP = 0.07            # between the three runs

# LINE BANDS
# Band that holds T/8 at 600 MHz and its delay at the two ends of the monitor's window,
# from the line bench (line_table.txt) on the extracted line at each corner. The first
# control voltage is vc at D = T in this bench's run without mismatch.
#            band  fast_ps  vc_fast  slow_ps  vc_slow  vc_first
BANDS = {
    "ss":      (0,   178.0,   1.208,   249.1,   0.565,   0.851),
    "ss_cold": (0,   180.2,   1.208,   280.2,   0.564,   0.930),
}


def choose_band(corner, period):
    if corner not in BANDS:
        raise measure.MeasureError(f"no band is set for corner {corner!r}")
    band, fast_ps, vc_fast, slow_ps, vc_slow, vc_first = BANDS[corner]
    cell_ps = period / measure.TAPS * 1e12
    if not fast_ps <= cell_ps <= slow_ps:
        raise measure.MeasureError(
            f"band {band} at {corner} spans {fast_ps} to {slow_ps} ps, which does not hold T/8 = {cell_ps:.1f} ps"
        )
    if not min(vc_fast, vc_slow) <= vc_first <= max(vc_fast, vc_slow):
        raise measure.MeasureError(f"first vc {vc_first} V at {corner} lies outside band {band}'s window")
    return band, vc_first


def write_deck(run_dir, band, controls, name, state=None):
    values = {"band0": band & 1, "band1": band >> 1, "resume": int(state is not None)}
    text = bench.set_params(DECK.read_text(), values, DECK.name)
    if text.count("foreach control 0.9\n") != 1:
        raise measure.MeasureError(f"{DECK.name}: no single 'foreach control 0.9' to set the runs")
    text = text.replace("foreach control 0.9\n", f"foreach control {' '.join(controls)}\n")
    if state is not None:
        if text.count("\n.control\n") != 1:
            raise measure.MeasureError(f"{DECK.name}: no single '.control' to put the saved state before")
        text = text.replace("\n.control\n", f"\n.include {state}\n.control\n")
    return bench.write_run_deck(run_dir, name, text, 1, DECK.name)


def settle(run_dir, band, controls, name, period):
    deck = write_deck(run_dir, band, controls, name)
    bench.simulate(run_dir, deck, deck.with_suffix(".log").name)
    for control in controls:
        state = spacing.read_state(run_dir / f"state_{control}.ic", SETTLE_CYCLES * period + LEAD)
        if "vc" not in state or abs(state["vc"] - float(control)) > 1e-4:
            raise measure.MeasureError(f"state_{control}.ic does not hold vc at {control} V")


def measure_point(run_dir, band, control, vdd, period):
    deck = write_deck(run_dir, band, [control], f"measure_{control}.sp", f"state_{control}.ic")
    bench.simulate(run_dir, deck, deck.with_suffix(".log").name)
    edges = spacing.read_edges(run_dir / f"spacing_{control}.txt", vdd, MEASURE_CYCLES * period)
    step = spacing.delay_step(edges, EDGE, period)
    if abs(step) > STEADY * period:
        raise measure.MeasureError(
            f"line delay at vc {control} V moved {step * 1e12:.2f} ps from edge {EDGE - 1} to {EDGE}, not steady"
        )
    delay, pairs = spacing.line_point(edges, EDGE, period)
    return (float(control), delay, pairs), abs(step)


def run_points(run_dir, band, voltages, name, vdd, period):
    # The deck names each file after its control voltage as written here.
    controls = [f"{vc:.4f}" for vc in voltages]
    settle(run_dir, band, controls, name, period)
    points, steps = [], []
    for control in controls:
        point, step = measure_point(run_dir, band, control, vdd, period)
        points.append(point)
        steps.append(step)
    return points, steps


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1.0 / FREF
    band, vc_first = choose_band(corner, period)

    # THREE RUNS, AND ONE MORE IF THEY MISS T
    # Every deck of a sample goes through the same netlist and seed, so each one draws
    # the same mismatch.
    points, steps = run_points(run_dir, band, [vc_first - VC_STEP, vc_first, vc_first + VC_STEP],
                               "settle_run.sp", vdd, period)
    try:
        vc_at_t, pairs = spacing.at_period(points, period)
    except spacing.NotBracketed:
        extra = spacing.next_control(points, period, VC_STEP)
        more, more_steps = run_points(run_dir, band, [extra], "settle_extra.sp", vdd, period)
        points, steps = points + more, steps + more_steps
        vc_at_t, pairs = spacing.at_period(points, period)

    figures = spacing.figures(pairs, period)
    print(f"band = {band}")
    print(f"runs = {len(points)}")
    print(f"vc_at_t_v = {vc_at_t:.4f}")
    print(f"error_pct = {figures['error_pct']:.4f}")
    print(f"sigma_pct = {figures['sigma_pct']:.4f}")
    print(f"worst_pair = {figures['worst_pair']}")
    print(f"settle_ps = {max(steps) * 1e12:.3f}")
    for k, value in enumerate(pairs, 1):
        print(f"spacing{k}_ps = {value * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        sys.exit(1)
