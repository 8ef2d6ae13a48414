# kotlane

kotlane is an eight-phase delay-locked loop for the PHY of a wide
stacked-memory interface on SKY130 at 1.8 V. It takes the 300 to 600 MHz
interface clock and returns eight taps spaced T/8. tap8 is in phase with the
reference and tap2 (T/4) centres the strobe on data. The design is judged on
random jitter per milliwatt.

The delay line is eight current-starved cells between two dummies. Every
starving device has a fixed-current device in parallel, biased from a replica
at a fixed control voltage, so only part of the cell current follows the
control voltage. That lowers the line gain and the line's sensitivity to
noise on vc. A two-bit switched load sets four geometric bands. The rest of
the loop is plain: a dynamic phase-frequency detector, a current-steering
charge pump whose dummy node a unity-gain buffer holds at vc, a single 1 pF
MIM capacitor, a constant-gm bias and a vc window monitor.

```
 ref_in ─► ref_rx ─┬─► d0 ─► n0 ─► c1 ─► n1 ─ … ─► c8 ─► n8 ─► d9
                   │              tap_buf on n1…n8 ─► tap1…tap8 (50 fF spine each)
                   └─► ref_div ÷8 ─► clk_ctl ─► control logic
 n0, n8 ─► pd_buf ─► ref_pd, fb_pd ─► pfd ─► up, dn ─► cp (+ugb) ─► vc
 vc ─┬─ lf: 1 pF cap_mim_m3_1, park switch to vdd
     ├─► vcdl_bias ─► vcn, vcp (controlled), vbn, vbp (fixed) ─► line
     └─► vc_mon ─► vc_low, vc_high
 ref_pd, fb_pd, tap2, tap5 ─► sampler ─► early, late, order_ok, pd_en
 cgm_bias ─► pump, buffer and monitor bias
```

## Results

Every figure below comes from `signoff run signoff/kotlane.toml` on the
schematic, with junction areas and estimated wire loads, at the three corners
of the specification (tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C). The
loop figures come from the transistor loop at 600 MHz, started from a preset
vc of 1.2 V (D short of T by 0.49 ns at tt) and run for 200 reference cycles. Nothing is
extracted yet, and no figure comes from a model.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Fastest band cell delay (`delay_fast`) | at most 208 ps | 143.3 ps | 178.8 ps | 111.3 ps | met |
| Slowest band cell delay (`delay_slow`) | at least 417 ps | 582.9 ps | 672.3 ps | 448.6 ps | met |
| Adjacent band overlap (`band_overlap`) | at least 10 % | 24.4 % | 13.2 % | 28.1 % | met |
| Transistor loop locks (`lock_typical`, `lock`) | 1 | 1 | 1 | 1 | met |
| Static phase error (`static_phase_error`) | at most 30 ps | 7.9 ps | 6.3 ps | 11.8 ps | met |
| Ripple jitter, peak to peak (`ripple_jitter`) | at most 10 ps | 0.07 ps | 0.07 ps | 0.004 ps | met |
| Power at 600 MHz (`power`) | at most 4 mW | 3.56 mW | (3.31 mW) | (4.01 mW) | met at tt |
| Tap spacing, mismatch at ss (`tap_spacing`) | at most 12 % | | | | not built |
| Model agreement, bandwidth, lock time, random jitter | | | | | not built (model) |
| Logic bench, reset test, flow | | | | | not built (logic) |

The band rows are taken between the vc monitor's own trip points, measured in
the same run: the low trip and the high release are 0.597 and 1.270 V at tt,
0.566 and 1.207 V at ss, 0.628 and 1.333 V at ff. Power is a row at tt only;
the other corners are shown in parentheses. The loop locks in band 0 at tt
and ss and in band 1 at ff, where band 0 tops out at 172 ps. Ripple jitter is
the peak-to-peak of D - T over the last 32 cycles of a noiseless run. It is
deterministic jitter only. Random jitter is an estimate that comes with the
noise budget.

Block figures from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Relative line gain at 208 ps (per V) | 0.91 (band 0) | 0.56 (band 0) | 1.02 (band 1) |
| Relative line gain at 417 ps (per V) | 0.84 (band 3) | 0.94 (band 2) | 1.22 (band 3) |
| Fixed to controlled current, vc 0.6 / 1.3 V (NMOS) | 1.99 / 0.52 | 1.60 / 0.51 | 2.41 / 0.54 |
| Line power, 600 MHz, band 0 | 0.63 mW | 0.59 mW | 0.68 mW |
| vc at lock, 600 MHz | 0.636 V | 0.832 V | 0.686 V |
| Cycles to settle after release | 78 | 84 | 66 |
| Detector reset pulse (own row 150 to 200 ps) | 191 ps | 221 ps | 152 ps |
| Detector power | 362 uW | 335 uW | 394 uW |
| Pump up / down current at 0.9 V | 68.8 / 70.0 uA | 69.0 / 69.7 uA | 68.7 / 70.2 uA |
| Pump mismatch, vc 0.5 to 1.3 V | 2.7 % | 2.6 % | 3.2 % |
| Park from 0.5 V to 1.7 V | 10 ns | 45 ns | 6 ns |
| Release after a ref_pd edge | 320 ps | 443 ps | 249 ps |
| Window sampler, early / late | 91 / 91 ps | 135 / 132 ps | 70 / 68 ps |
| Constant-gm output | 10.05 uA | 10.26 uA | 10.37 uA |

The tap buffer and the monitor have no row. `make benches` runs their
benches (`signoff sim`, tt, schematic): a tap buffer drives 50 fF with 73 ps
rise and 72 ps fall edges and takes 197 uW at 600 MHz, its input is 3.1 fF,
and the monitor with its bias takes 84 uW.

![Lock transient](doc/plots/lock_tt.png)

![Tuning curves](doc/plots/tuning_tt.png)

The lock transient is the tt run of the loop above. The tuning curves come
from the line bench at tt (`make line`, schematic).

## Status

This is the first closed loop. Every analog block is a first-cut transistor
subcircuit on the kit's devices, and the loop locks at 600 MHz in ngspice
from a preset control voltage. Nothing is drawn yet, so every figure below
is from the schematic with junction areas and estimated wire loads. The loop
model, the control logic, the drawn delay line and the planted faults beyond
the first come later, and their rows stand in `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machine, with ngspice and the SKY130 kit under `PDK_ROOT`. `signoff run
signoff/kotlane.toml` is the project's sign-off. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. Python 3 with NumPy,
Matplotlib and pytest runs the measurements and plots (`requirements.txt`).

Two commands do all the set-up on a fresh machine and run the main job, the
typical-corner lock run of the transistor loop, which prints its figures and
writes `doc/plots/lock_tt.png`:

```
make setup loop
```

The tests of the measurement code:

```
make setup test
```

CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run
signoff/kotlane.toml` whole, and prints `signoff/pending`. A whole sign-off
run took 31 minutes on 8 cores (148 CPU-minutes). The planted fault took 15
of them, because it reruns the line bench at every corner.

## Open items

Everything that is not met or not built yet stands in `signoff/pending`,
one row a line with its reason, and CI prints it. The model, the control
logic, the drawn delay line, the planted faults and the datasheet come in
later work.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits; `kotlane.spice` is the analog top and `vcdl.spice` the line |
| `benches/` | ngspice testbenches and their Python measurement scripts |
| `kotlane/` | measurement and plotting code |
| `model/` | behavioural loop deck, the seed of the loop model |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds inputs written here |
| `doc/` | plan review, design failures and plots |
