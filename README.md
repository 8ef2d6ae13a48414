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

RESULTS_TABLE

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
signoff/kotlane.toml` whole, and prints `signoff/pending`.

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
