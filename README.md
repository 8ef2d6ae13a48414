# kotlane

kotlane is an eight-phase delay-locked loop for the PHY of a wide
stacked-memory interface on SKY130 at 1.8 V. It takes the 300 to 600 MHz
interface clock and returns eight taps spaced T/8. tap8 is in phase with the
reference and tap2 (T/4) centres the strobe on data. The design is judged on
random jitter per milliwatt.

The delay line is eight current-starved cells between two dummies. Every
starving device has a fixed-current device in parallel, so only part of the
cell current follows the control voltage. That lowers the line gain and the
line's sensitivity to noise on vc. Both currents are set by a voltage across
a res_high_po resistor rather than by a threshold voltage: an amplifier forces
vc across one resistor through a replica of the starving PMOS and drives the
starving gates directly, and a second one forces vdd/2 across a resistor 3.9
times longer for the fixed current, so neither current follows a threshold
voltage. A copy of the fixed replica draws one fixed current out of the
controlled branch, so the cell current follows vc almost in proportion and
each band spans enough delay for adjacent bands to overlap between the
monitor's inner trips. A two-bit switched load sets four geometric bands. The rest of the
loop is plain: a dynamic phase-frequency detector, a 50 uA current-steering charge
pump whose dummy node a unity-gain buffer holds at vc, a single 1 pF MIM
capacitor, a constant-gm bias and a vc window monitor with an outer and an
inner pair of trip points.

The control logic (`rtl/`, SystemVerilog) parks the line in its fastest band
at minimum delay, releases it and searches the bands from fast to slow. A
band is kept where vc settles inside the monitor's inner pair, so the locked
loop has room to drift with supply and temperature, and otherwise where it
holds D = T with margin on one side only, which STATUS reports. Lock and loss of
lock follow the window sampler, the harmonic check and the outer trips. A
register block on its own clock carries the configuration, a restart
handshake and a reference-loss watchdog.

```
 ref_in ─► ref_rx ─┬─► d0 ─► n0 ─► c1 ─► n1 ─ … ─► c8 ─► n8 ─► d9
                   │              tap_buf on n1…n8 ─► tap1…tap8 (50 fF spine each)
                   └─► ref_div ÷8 ─► clk_ctl ─► control logic
 n0, n8 ─► pd_buf ─► ref_pd, fb_pd ─► pfd ─► up, dn ─► cp (+ugb) ─► vc
 vc ─┬─ lf: 1 pF cap_mim_m3_1, park switch to vdd
     ├─► vcdl_bias ─► vcn, vcp (controlled), vbn, vbp (fixed) ─► line
     └─► vc_mon ─► vc_low, vc_high, vc_in_low, vc_in_high
 ref_pd, fb_pd, tap2, tap5, pd_en_a ─► sampler ─► early, late, order_ok, pd_en (to pfd)
 cgm_bias ─► pump, buffer and monitor bias
 kotlane_ctrl ─► band (band0, band1), park, pd_en (pd_en_a); lock, fail; cfg_clk register bus
```

The logic's `band[1:0]` drives the analog top's `band0` and `band1`, and its
`pd_en` drives the top's `pd_en_a`, which the sampler retimes on `ref_pd`
into the detector's own `pd_en`.

## Quick start

The project needs the tools listed under Tools below, all of which are on
the design machine. Two commands do all the set-up on a fresh clone and
run the main job, the loop bench at the typical corner (the model's
settling and the transistor run), which prints its figures and writes
`doc/plots/lock_tt.png`:

```
make setup loop
```

The tests of the measurement code:

```
make setup test
```

`make help` lists every target with its cost. The bench targets take a
corner, for example `make loop CORNER=ss_cold` (tt, ss, ff, ss_cold or
ff_hot). A fresh clone of commit 10d73f0 with an empty HOME ran both
commands with exit 0 in 12.8 minutes on a loaded machine (267 tests).

## Control logic

`kotlane_ctrl` runs on `clk_ctl`, the reference divided by eight, and its
registers on `cfg_clk` (10 to 200 MHz). Every crossing between the two goes
through two-flop synchronisers. The configuration fields and a restart cross
together as one word with a toggle and an acknowledge, and the control
domain takes the word whole, so no control edge sees a restart without its
fields. After reset the line parks for four control cycles, then each band
gets a trial of W control cycles. vc_low at any time before lock moves the
search to the next slower band, and so does a vc under the inner low trip
at the end of the window (bands 0 to 2) or a kept band that has not locked
after 4 W cycles. A band whose window ends above the inner high trip is
kept (bands 1 to 3), because the faster band before it has run out. A band
whose window ends with vc_high set, after the faster band before it was
left under the inner low trip alone, parks and returns to that band, which
is kept without a second trial. That memory clears when the returned band
ends on vc_low or its timeout, so the search cannot cycle between two
bands. vc_low in band 3 reports a reference below range, and vc_high at the
end of band 0's window one above range. Lock needs early, late and both
outer flags low and `order_ok` high for L control cycles. `margin_low` is
set while the loop is locked with vc outside the inner pair. M bad cycles
drop the lock and set the sticky `lol` bit. After a loss with vc_low set the
search continues with the next slower band, and after any other loss it
restarts from band 0. A forced band restarts in itself. When the control
clock stops for 512 cfg_clk cycles, `ref_lost` clears the lock pin at once
and a restart waits for the reference.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable (reset 1), bit 1 restart (reads 1 until acknowledged), bit 2 band_force_en, bits 4:3 band_force, bit 5 preset_start |
| 1 | STATUS | bit 0 lock, bit 1 fail, bit 2 fail_high, bits 4:3 band, bit 5 ref_lost, bit 6 lol (write 1 to clear), bit 7 margin_low |
| 2 | LOCKCFG | bits 2:0 log2 L (reset 3), bits 5:3 log2 M (reset 2) |
| 3 | SEARCHCFG | bits 3:0 log2 W (reset 4) |

A forced band still parks and releases, unless preset_start is also set, in
which case the line starts in the forced band from the vc it holds. The
parameter `CTRL_INIT` sets CTRL's reset value, so a preset start can act from
reset. The loop bench's settling run on the model starts that way.

## Loop model

The model (`model/`, `kotlane/model.py`) runs in ngspice. A Verilog-A line
takes the reference as a phase ramp and returns smooth clocks at that phase
less its delay, with the delay from the fitted band tables through the
line-bias pole, the supply sensitivity and the temperature coefficient.
XSPICE carries the detector, the sampler, the divider and the monitor, a
behavioural source the pump's fitted currents, and the logic runs through
d_cosim (Verilator). `kotlane/fit.py` measures the blocks on transistors at
the corner in about two CPU-minutes: line delay against vc in each band,
pump currents against vc, the detector's reset pulse and delay, the bias
pole from a vc step, the monitor's four trip pairs, the sampler's window,
the loop capacitor and the drift of the line at both lock points. The model
bench then searches from reset at 300 and 600 MHz, ramps supply and
temperature while locked, and sweeps a phase modulation for the bandwidth.
The loop bench fits and searches the same way and goes on to the loop's two
runs in the band that the model's search kept (see Results). Searches and
drift runs take the line's and the reference's edges in 1 ps steps, which
is enough for flags, bands and vc, and all other runs in 0.1 ps steps. The
`bandwidth` bench is the model bench cut to the fit without drift runs and
the 300 MHz bandwidth in the band of the search rules, and the pump fault
reruns it in place of the whole model bench.

The model bench also searches from reset at the band edges of the corner's
own fitted tables. At each boundary between adjacent bands the edges are
the references at which the faster band's lock point meets its inner low
trip and its low trip, and at which the slower band's meets its inner high
release and its high release. Each edge gives a reference 0.5 % to either
side. References are kept between 300 and 600 MHz, 533 MHz is added, and
references within 0.2 % of each other are merged, which gives 13 to 17 a
corner. A search that locks ends once the lock has held for 32 control
cycles, and one that does not runs its full 1800 reference cycles and
counts as a miss. The bench prints the misses, the smallest distance of a
locked vc from an outer trip, the number of locks with margin_low set (read
from STATUS and checked against the monitor flags), and the references at
which the logic's band differs from the Python search rules
(`kotlane.model.search_band`). The drift case is repeated at the locked
reference with the least margin. Every drift ramp starts half a
microsecond after the lock that its own search from reset finds, and no
earlier than 2 us.

## Drawn line

The line with its coarse band (`vcdl`: d0, c1 to c8, d9, the band decoder
and the band loads) is drawn by one Magic script, `layout/vcdl.tcl`, with
the kit's device generators. `make layout` builds `build/gds/vcdl.gds` in
about a second. The cell is drawn once at a pitch of 12.2 um and placed ten
times in one row and one orientation, with the decoder's three kit cells and
a tap cell at the right end. Inside each cell both stages are placed alike:
the inverter and its three band switches on the signal row, the starving and
fixed PMOS above in one n-well, the NMOS pair below, and each stage's three
MIM loads under its own switches. The inverter devices and band switches are
two fingers around one drain on mid or out, because every femtofarad on
those nodes costs about 6 ps a cell at ss_cold (scratch runs of the line
bench on earlier extractions of the drawn line). vcp and vbp run the length of the row
on metal2 between vdd shields, vcn and vbn between vss shields, and bt1 to
bt3 beside the signal row. Every line node has the same bridge to the next
cell and the same stub to the point where its tap and detector buffers
connect, where its port is labelled.

The block is 134.0 by 26.5 um; the LVS run of `signoff/vcdl.toml` in the CI
run of 43fecfe gives an area of 3551 um2, and a `--only drc,lvs,pex` run on
the same layout matched 262 devices and 18 ports and gave 834.9 fF of
extracted wiring (Magic, capacitance only). Summed per net from that
extraction, each line node carries 2.6 fF and each mid node 2.5 fF, and
the shields put about 60 fF on each bias line.

![Drawn line](doc/plots/layout_vcdl.png)

The picture is drawn from the built GDS by `make layout-plot`
(`kotlane/plot_layout.py`, KLayout's Python module with the kit's layer
colours).

`signoff/vcdl.toml` judges the line alone: DRC in the kit's KLayout deck and
Magic's full rules, LVS, extraction, and band 0's fast end on the extracted
line at the five corners. The bench keeps the line's real loads (tap and
detector buffers, the line bias and the monitor as schematics). The
monitor's runs set the end of the window, and only that one point of the
band table is simulated. `make line-compare` runs the same bench with
`--at compare=1`, which takes every band end on the extracted line and on
its schematic and prints the extraction's slowdown of each band. The
extracted line is 14 to 20 % slower than its schematic (CI run of 6fca95c,
when the sign-off bench still ran both netlists); `make line-compare` has
not been run since:

| Extracted over schematic, fast end / slow end, % | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band 0 | 16.8 / 19.4 | 16.7 / 19.7 | 17.2 / 18.5 | 17.3 / 18.8 | 14.9 / 18.5 |
| Band 1 | 17.2 / 19.3 | 16.2 / 18.4 | 18.0 / 19.2 | 16.4 / 17.3 | 16.4 / 19.8 |
| Band 2 | 16.4 / 17.8 | 14.9 / 16.3 | 17.6 / 18.1 | 14.8 / 15.2 | 16.7 / 19.6 |
| Band 3 | 16.2 / 17.2 | 14.3 / 15.2 | 17.6 / 17.7 | 14.0 / 14.0 | 17.4 / 20.0 |

The schematic here has no wire estimates, which a drawn block loses. In
`signoff/kotlane.toml` `vcdl` is the listed leaf with its layout, so the
line, spacing, model and loop benches all run the extracted line, and the
model is fitted from the extracted line's measured gain at each corner.

## Results

Every figure below comes from the CI run of `signoff run
signoff/kotlane.toml` in the clean-clone CI run of commit c70dc82, at the five corners of the limits:
tt (1.8 V, 27 C), ss (1.71 V, 125 C), ff (1.89 V, -40 C), ss_cold (ss,
1.71 V, -40 C) and ff_hot (ff, 1.89 V, 125 C). ss and ss_cold take the
kit's high resistor and capacitor corner, ff and ff_hot the low one. The
line, spacing and loop benches simulate the extracted line (Magic,
capacitance only) with every other block as its schematic with junction
areas and estimated wire loads; "extracted line" in the table names that
netlist. A block bench's figure is from the schematic, and a model figure
from the loop model fitted at that corner from block benches on the same
netlists, the extracted line included. The loop rows come from two runs at
each corner, described below the table.

| Row | Limit | Bench, netlist | tt | ss | ff | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| Fastest band cell delay (`delay_fast`) | at most 208 ps | line, extracted line | 138.3 | 178.1 | 107.2 | 180.3 | 114.4 | met |
| Slowest band cell delay (`delay_slow`) | at least 417 ps | line, extracted line | 625.8 | 765.0 | 482.9 | 851.1 | 491.5 | met |
| Adjacent band overlap (`band_overlap`) | at least 10 % | line, extracted line | 19.0 | 11.4 | 22.6 | 25.0 | 16.5 | met |
| Tap spacing, 30 mismatch samples (`tap_spacing`) | at most 12 % | spacing, extracted line | | 10.93 | | 10.40 | | met |
| Tap spacing, stretch (`tap_spacing_stretch`) | at most 6 % | spacing, extracted line | | 10.93 | | 10.40 | | missed, gates nothing |
| Loop locks (`lock_typical`, `lock`) | 1 | loop, model settling and transistor run, extracted line | 1 | 1 | 1 | 1 | 1 | met |
| Static phase error (`static_phase_error`) | at most 30 ps | loop, transistor run, extracted line | 15.6 | 3.5 | 15.3 | 13.3 | 0.4 | met |
| Ripple jitter, peak to peak (`ripple_jitter`) | at most 10 ps | loop, transistor run, extracted line | 0.94 | 0.31 | 1.48 | 0.79 | 0.67 | met |
| Power at 600 MHz (`power`) | at most 4 mW | loop, transistor run, extracted line | 3.78 | (3.30) | (4.40) | (3.10) | (4.89) | met at tt |
| Model against transistors, 100 ps step (`model_agreement`) | at most 20 % | loop, model and transistor run, extracted line | 1.08 | 1.24 | 2.13 | 2.60 | 2.76 | met |
| Closed-loop bandwidth at 600 MHz (`bandwidth_600`) | 2 to 20 MHz | model | 5.52 | 4.62 | 5.99 | 4.38 | 6.42 | met |
| Closed-loop bandwidth at 300 MHz (`bandwidth_300`) | 2 to 20 MHz | model | 6.73 | 7.29 | 12.53 | 6.66 | 13.64 | met |
| Reset to lock at 300 MHz (`lock_time`) | at most 3 us | model | 1.49 | 1.25 | 1.42 | 1.31 | 1.42 | met |
| Logic bench around the model (`logic_bench`) | 0 failures | logic, RTL and typical model | 0 | | | | | met |
| Unknown outputs after reset (`logic_reset`) | 0 | reset, RTL in Icarus | 0 | | | | | met |
| Random jitter, flow | | | | | | | | not built |

The band rows are taken between the vc monitor's own trip points, measured
in the same run: the low trip and the high release are 0.596 and 1.271 V at
tt, 0.565 and 1.208 V at ss and ss_cold, and 0.627 and 1.334 V at ff and
ff_hot. Power is a row at tt only, and the other corners are shown in
parentheses. Ripple jitter comes from a noiseless run at 100 steps a
cycle, so it is deterministic jitter plus the step noise of the edge times
(about 1 ps). Random jitter is an estimate that comes with the noise
budget. In the spacing rows every
one of the 30 samples at each slow corner must hold.

The spacing bench runs the extracted line open loop with its tap and
detector buffers at 600 MHz and takes the worst adjacent spacing at D = T,
the wrap gap from tap8 to the next tap1 included. It finds D = T in one
ngspice session with two settled points: point A runs at the band table's
vc and point B at the vc that A's measured delay gives to first order, both
from the operating point with coarse steps to reference edge 8 and 200
steps a period for edge 9. Each spacing is interpolated between A and B to
D = T, and a third point is run when B misses T by more than 1 %. In
scratch runs outside CI it agreed within 0.003 points with a run at the
sample's own D = T at ss sample 3 and ss_cold sample 2, where the
three-run bench that it replaces was 0.06 and 0.13 points off, and it costs
about 0.9 CPU-minutes a sample against 1.5. The loop bench gives the same
error closed loop, without mismatch, where the wrap gap carries the static
phase error:

| Spacing error at 600 MHz, extracted line | ss | ss_cold |
|---|---|---|
| Open loop, 30 mismatch samples: worst / mean / sigma, % | 10.93 / 5.20 / 1.91 | 10.40 / 5.08 / 1.94 |
| Samples over the 6 % stretch goal | 6 of 30 | 6 of 30 |
| Closed loop, no mismatch (loop bench), % | 5.1 | 9.3 |
| Static phase error (loop bench), ps | 3.5 | 13.3 |

`make spacing-tail` runs the same bench with 300 samples at each slow
corner and summarises them with `kotlane/tail.py`. It was not run to its
end on the extracted line, so the tail is not recorded yet.

The loop rows take the specification's two runs at every corner, because
the full transistor run from a preset start, about 200 cycles, took over 40
minutes a corner in the clean-clone CI run of 0a9ff60. A 20-cycle scratch
run of that deck at tt on an idle machine cost 8.7 CPU-seconds a cycle with
the logic through d_cosim and 5.2 without it. Each figure names its run.

- The settling run is the model with the logic through d_cosim, fitted at
  the corner, from a preset start in the band that the model's search kept,
  with the line 150 ps short of T. It must assert the logic's lock flag and
  hold it, with vc inside the monitor's outer trips, to the end of 900
  cycles.
- The transistor run is the whole transistor deck with the logic's pins
  held at their locked levels through kit buffers, started at the vc where
  the fitted line gives D = T. The detector is released after six cycles,
  while the line bias settles from its DC state, and the reference steps
  by 100 ps 18 detector cycles later, after which 16 cycles of response
  follow (44 cycles). The first three detector cycles after release are
  left out, so 15 held cycles are measured before the step (the bench's
  `hold_cycles`).
- A seven-cycle transistor run from the preset start gives the first
  detector event after release.

The locked figure needs the settling run's lock and, in the transistor
run, the tap8 error inside the sampler's narrower window over the held
cycles, both outer monitor flags low, order_ok high up to the step, every
n8 edge within T/4 of the reference edge one period after its own (the
right count), and a pump charge that follows the error with the sign that
corrects it. The static phase error is the error at which the pump's charge
in a cycle is zero, from a straight line through each cycle's error and vc
change, the step's cycle included, because the transistor run is too short
to settle. Ripple jitter is the peak-to-peak of the tap8 error over the
held cycles about a cubic in the cycle count, which follows the loop's
settling but not a ripple that repeats within eight cycles. For the
agreement the transistor's response is its error after the step less the
first-order settling fitted over the held cycles towards the static phase
error, and the model's is its run with the step less its run without it,
both from the same preset.

| Loop figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band kept by the model's search | 1 | 0 | 2 | 0 | 2 |
| Settling run (model): preset vc, V | 1.176 | 1.038 | 1.325 | 1.087 | 1.461 |
| Settling run (model): release to lock flag, us | 0.20 | 0.19 | 0.19 | 0.19 | 0.19 |
| Settling run (model): vc at lock, V | 0.988 | 0.836 | 1.141 | 0.914 | 1.269 |
| Transistor run: preset vc, V | 0.991 | 0.838 | 1.145 | 0.919 | 1.272 |
| Transistor run: tap8 error at the first and last held cycle, ps | -15.7, 1.5 | 13.7, 9.6 | -32.8, -8.0 | 11.0, 15.3 | -49.7, -26.5 |
| Transistor run: vc change in a cycle per ps of error, uV | 46.8 | 49.9 | 45.5 | 63.5 | 51.6 |
| Transistor run: right count and correction sign | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Transistor run: spacing error with the wrap gap over the last 8 cycles, no mismatch, % | 5.6 | 5.1 | 3.6 | 9.3 | 5.7 |
| Peak of the step response, transistors / model, ps | 4.64 / 3.65 | 3.13 / 3.08 | 5.45 / 4.45 | 5.53 / 3.16 | 5.89 / 4.27 |
| First detector event after release is a down pulse (short transistor run) | 1 | 1 | 1 | 1 | 1 |

The transistor run's tap8 error is still settling when the step comes, at
about 5 % a cycle at four corners, so the spacing error over its last cycles carries a wrap
gap of 11.4, 9.6, 6.7, 17.0 and -10.6 ps at the five corners. Before the
line was drawn the transistors' static phase error was larger than the
model's at tt, ff and ss_cold (3.2, 4.4 and 5.6 ps in the model bench's step
runs), so the loop model's detector and pump do not carry the whole offset
of the transistor detector there; the model's figure was not taken again
on the extracted line.

The project's own rows, from the same run:

| Row | Limit | Bench, netlist | tt | ss | ff | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| Fastest band, margin for drift (`delay_fast_margin`) | at most 185 ps | line, extracted line | 138.3 | 178.1 | 107.2 | 180.3 | 114.4 | met |
| Slowest band, margin for drift (`delay_slow_margin`) | at least 435 ps | line, extracted line | 625.8 | 765.0 | 482.9 | 851.1 | 491.5 | met |
| Overlap between the inner trips (`inner_overlap`) | at least 2 % | line, extracted line | -7.9 | -20.7 | -2.1 | 0.9 | -13.0 | missed, pending |
| Band-edge searches without lock (`band_edge_search`) | 0 | model | 0 of 17 | 0 of 17 | 0 of 10 | 0 of 17 | 0 of 13 | met |
| Band-edge bands against the Python rules, margin_low against the flags (`band_edge_rules`, `band_edge_margin_bit`) | 0, 0 | model | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Drift at the band edge with the least margin (`drift_hold_edge`) | 1 | model | 1 | 0 | 1 | 1 | 1 | missed at ss, pending |
| Supply sensitivity at 208 ps (`supply_sensitivity_600`) | within 0.5 %/% at tt | model's block measurements, extracted line | -0.74 | (-0.99) | (-0.56) | (-1.38) | (-0.07) | missed, pending |
| Supply sensitivity at 417 ps (`supply_sensitivity_300`) | within 0.5 %/% at tt | model's block measurements, extracted line | -0.23 | (-0.29) | (0.07) | (-0.53) | (0.42) | met |
| Cold start at 600 MHz (`cold_start_600`) | 1 | model | 1 | 1 | 1 | 1 | 1 | met |
| Lock holds through supply and temperature drift (`drift_hold_600`, `drift_hold_300`) | 1 | model | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | met |
| Detector reset pulse (`detector_pulse`) | 150 to 200 ps | detector, schematic | 178.3 | 186.9 | 163.5 | 177.8 | 162.5 | met |
| Pump mismatch, vc 0.5 to 1.3 V (`pump_mismatch`) | at most 5 % | pump, schematic | 2.78 | 2.54 | 3.32 | 4.16 | 2.44 | met |
| Detector release after ref_pd (`release_delay`) | at most 400 ps, ff and ff_hot | clocks, schematic | (320) | (443) | 249 | (461) | 260 | met |
| Window sampler, early / late (`window_early`, `window_late`) | 50 to 208 ps | clocks, schematic | 91 / 91 | 135 / 132 | 70 / 68 | 132 / 127 | 73 / 77 | met |
| Harmonic check at T and 2T | 1 and 0 | clocks, schematic | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | met |
| Constant-gm output (`bias_current`) | 7.5 to 14 uA | bias, schematic | 10.07 | 10.10 | 10.06 | 8.44 | 11.96 | met |
| Band overlap at tt, for the decoder fault (`band_overlap_typical`) | at least 10 % | line, extracted line | 19.0 | | | | | met |
| Bandwidth at 300 MHz at ff_hot, for the pump fault (`bandwidth_300_fast`) | 2 to 20 MHz | model | | | | | 13.6 | met |

The drift rows lock the model from reset with the search, then ramp the
supply over plus and minus 5 % and the temperature over plus and minus
40 K together, in the directions in which both move the line the same way,
and require the lock flag to hold throughout. The supply sensitivity is the
change of line delay for 1 % more supply at a fixed vc, and the temperature
coefficient the change for 10 K less, both at the vc that gives the lock
point in the fastest band that holds it.

Model figures from the same run (model bench):

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band and vc kept by the search at 600 MHz | 1, 0.988 V | 0, 0.836 V | 2, 1.141 V | 0, 0.914 V | 2, 1.269 V |
| Band and vc kept by the search at 300 MHz | 3, 1.027 V | 2, 0.774 V | 3, 0.754 V | 2, 0.836 V | 3, 0.787 V |
| Band-edge sweep: locks with margin_low / smallest distance of vc from an outer trip | 4 / 84 mV | 9 / 49 mV | 1 / 110 mV | 0 / 100 mV | 4 / 48 mV |
| Band-edge sweep: reference of the edge drift case, MHz | 337.4 | 382.8 | 440.9 | 493.3 | 426.5 |
| First-order bandwidth estimate at 600 / 300 MHz, MHz | 4.51 / 5.30 | 3.81 / 5.51 | 5.21 / 9.49 | 3.78 / 5.29 | 5.24 / 9.82 |
| Cold start to lock at 600 MHz | 0.57 us | 0.40 us | 0.79 us | 0.40 us | 0.79 us |
| Relative line gain at 208 / 417 ps, per V | 0.59 / 0.63 | 0.54 / 0.77 | 0.96 / 1.03 | 0.62 / 0.94 | 0.76 / 0.94 |
| Temperature coefficient of delay at 208 / 417 ps, ppm/K | -5 / 104 | -49 / -185 | -553 / -460 | -586 / -718 | 518 / 344 |

The logic bench runs fifteen cases on the model with the typical corner's
fitted parameters (refitted on the drawn line by `make params`) and four
watchdog cases on the RTL alone in Icarus. Every reference that depends on
the line is taken from the fitted tables. The model cases are lock from
reset at 300, 450 and 600 MHz, a reference 20 % under the one that band 3
holds at its low trip, which must fail (124.82 MHz, with cfg_clk at 200
MHz), a reference above range (1000 MHz), a reference that stops while
locked, a step from 300 to 600 MHz while locked, band 3 forced at a
reference that only band 3 holds inside its inner trips (236.34 MHz) and
then stepped to twice that reference, where the harmonic check must hold
lock off, 20 restart writes at random phases, a band edge (323.90 MHz,
locked in band 3 with margin_low set), 20 single CTRL writes of 0x3F over
0x01 that must each start in band 3, supply and temperature ramped while
locked at 300 and 600 MHz, a vc_low forced after the search window, and a
step down to 344.43 MHz while locked at 600 MHz, which must lose lock with
vc_low set and relock in the next slower band. The typical tables leave no
gap between inner ranges, so the band-edge case moves both inner trips
inwards by at least 20 mV, about two sigma of the low trip's mismatch, and
further by the least whole millivolt that leaves a gap with 10 mV between
each band's lock point and its moved trip (77 mV on the typical tables),
and takes the middle of the widest such gap. The references are those of
the logic bench in the CI run named under Results. The logic bench and the watchdog bench define
`KOTLANE_SYNC_SKEW`, under which every synchroniser takes a changed bit one
cycle late at random with a fixed seed, so that the crossings meet their
own skew in simulation. The watchdog cases run 640 cfg_clk cycles at 10 and
at 200 MHz with the reference running (no `ref_lost`) and stopped (the lock
pin cleared after 515 and 481 cfg_clk cycles). All nineteen pass in the CI
run of c70dc82. The reset test asserts reset in every state of the start
machine in 18 scenarios, with bands, forced and preset starts, a returned
band, margin_low, a handshake in flight, loss of lock and reference loss,
checks every output and all four read addresses for x and z, and counts no
unknown output.

![Lock transient](doc/plots/lock_tt.png)

![Tuning curves](doc/plots/tuning_tt.png)

The lock transient shows both runs of the loop bench at tt in the same CI run: the
model's settling from the preset start and the transistor run with its step. The
tuning curves come from `make tuning` on commit c90f41e (tt), on the line's
schematic with its wire estimates before the line was drawn; the extracted
line is 14 to 20 % slower in every band (see Drawn line), and the sweep was
not repeated on it.

## Status

Every analog block is a transistor subcircuit on the kit's devices. The
loop locks at 600 MHz at all five corners by the specification's two runs:
the loop model with the control logic through d_cosim settles from a preset
start and asserts lock, and the whole transistor deck, started in lock in
the same band, shows the right count and a correction of the right sign,
with its static phase error, ripple, power and step response against the
model. The loop model is fitted from the block benches at each corner and
gives the bandwidth, lock time, cold start and drift rows there. The logic
passes its self-checking bench around the model and its reset test in
Icarus. The line with its coarse band is drawn, passes DRC and LVS, and
its extraction runs in every line, spacing, model and loop bench, where
every other block is its schematic with junction areas and estimated wire
loads. The search from reset locks at every band edge of each corner's
fitted tables and at 533 MHz at all five corners. The logic's flow, the
noise budget and the datasheet come later, and their rows stand in
`signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machine, with ngspice (with XSPICE and OSDI), OpenVAF, Verilator, Icarus
Verilog, Yosys, Magic, KLayout's Python module and the SKY130 kit under
`PDK_ROOT`. `signoff run signoff/kotlane.toml` (the loop) and `signoff run
signoff/vcdl.toml` (the drawn line) are the project's sign-off. Each last
line is the verdict, and only `SIGNOFF PASS` is signed off. Python 3 with NumPy,
Matplotlib and pytest runs the measurements and plots (`requirements.txt`).

`make layout` builds the drawn line's GDS, and every target that simulates
the loop's configuration builds it first. `make layout-plot` draws its
picture. Longer runs are make targets outside CI: `make spacing-tail` (the
spacing bench with 300 mismatch samples at ss and at ss_cold, summarised
per corner), `make tuning` (the line bench with
eight points a band, for the tuning plot) and `make crossings` (each block's
bench at the crossings of the specification's ranges that the five corners
leave out, written to `doc/crossings.md`). `make params` refits the typical
corner's model parameters that the logic bench runs on
(`model/params_tt.json`, generated, with the command in its
`generated_by` key), and `make behavioural` runs the model alone on them.

In this kit's ngspice models res_xhigh_po's body is a voltage-dependent
expression, so its temperature coefficient is not applied in simulation. A
scratch ngspice run of one W=0.35, L=20 resistor at ff read 125.20 kOhm at
-40 C and 125.17 kOhm at 125 C. The line bias uses it only in ratios and
for amplifier tails.

CI (`.ci/run`) installs what it uses, runs `make test`, builds the layout,
then runs `signoff run` whole on both configurations in `signoff/` at once,
and prints `signoff/pending`. On a clean clone of commit c70dc82 with
`../shared` beside it and an empty HOME, on an otherwise idle 8-core
machine, it ended in SIGNOFF PASS for the drawn line and SIGNOFF OPEN for
the loop, with only the rows of `signoff/pending` failing, and exited 0 in
45.9 minutes. `/usr/bin/time` over the whole run gave 258.7 CPU-minutes
(252.4 user, 6.4 system). That is down from 353 on 10d73f0, but over the
budget of 200, so two cores would take about 130 minutes, over CI's
two-hour limit.

| Bench | Runs | CPU-minutes each | In all | Source of the figure |
|---|---|---|---|---|
| loop | 5 | 11.2 to 14.6 (fit 3.9 to 5.3) | 62 | the bench's own cpu lines in the CI run |
| model | 5 | 11.1 to 13.8 (fit 5.3 to 7.3, sweep 2.0 to 3.6) | 64 | the bench's own cpu lines in the CI run |
| spacing | 60 | 0.9 to 1.05 | about 57 | scratch runs of 3 to 35 samples |
| line | 5 | 3.5 to 5.7 | about 22 | scratch runs of the same bench |
| line of `signoff/vcdl.toml` (band 0's fast end) | 5 | 1.2 to 1.3 | about 6.5 | scratch runs (156 s of wall time in the CI run) |
| logic | 1 | 5.8 | 5.8 | scratch run of the same bench |
| pump, clocks, detector, bias, reset | 21 | | not measured | |
| faults (decoder at tt, pump at ff_hot, the lock detector's RTL test, the layout's LVS) | 4 | | about 10 | 604 s of wall time in the CI run, one after another |
| whole CI | | | 258.7 | `/usr/bin/time` |

The loop and model benches each fit the model at their corner (benches
share no results), so the fit, 4 to 7 CPU-minutes a corner, is paid ten
times, and the transistor runs take 6 to 8 CPU-minutes of each loop bench.
These are where the next cuts must come from.

`make crossings` took 46 minutes on 3 cores (107 CPU-minutes) before the
block benches were cut, and `make tuning` about 30 minutes on one core of a
loaded machine.

## Open items

Everything that is not met or not built yet stands in
`signoff/pending`, one row a line with its reason, and CI prints it. Beyond
the logic's flow, the noise budget and the datasheet, these are open on the
built parts:

- CI costs 258.7 CPU-minutes on a clean clone against the budget of 200
  (see Tools). No row, corner, sample or fault was dropped to cut it.
- Adjacent bands do not overlap between the monitor's inner trips at four
  corners (`inner_overlap`, -20.7 % at ss). Two attempts on the line bias
  are recorded in `doc/failures/vcdl-inner-overlap.md`. The second reaches
  9.3 % or more at every corner, but its band-edge search missed two
  references at tt in a scratch run, so it was not taken, and the third
  attempt has not been made. Until then the search's return to the faster
  band keeps every band-edge reference locked, with margin on one side
  only where no band holds it inside the inner pair.
- At ss the drift case at the band edge with the least margin (382.8 MHz,
  band 2 kept 48.6 mV under the high trip) loses lock (`drift_hold_edge`).
  It needs the inner overlap above.
- The line loses 0.74 % of delay for 1 % more supply at the 600 MHz lock
  point at tt on the extracted line, against the project's 0.5 %
  (`supply_sensitivity_600`). The model's drift rows hold the lock with it
  at every corner, where the search keeps a band inside the inner pair or,
  in bands 1 to 3, above it.
- At the crossings (`doc/crossings.md`) band overlap falls to 4.9 % at ss
  with res and cap low, the constant-gm output leaves its 7.5 to 14 uA row
  at ss with res and cap low and at ff with them high, and the detector's
  reset pulse, timed by R*C, leaves its 150 to 200 ps row at four of the
  five crossings (127.9 to 242.7 ps). The crossings ran on the schematic
  before the line was drawn, and the pump and monitor benches there before
  the pump's cut to 50 uA and the monitor's inner pair. None was repeated
  since.
- The static phase error meets its row, but the plan's target of 10 ps is
  missed at tt (15.6 ps), ff (15.3 ps) and ss_cold (13.3 ps).
- Band overlap on the extracted line is 11.4 % at ss against the row's
  10 %.
- The 400 MHz reference with a 25 MHz cfg_clk of the first review was not
  run.
- `make line-compare`, `make tuning` and `make spacing-tail` were not run
  on the present benches.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits; `kotlane.spice` is the analog top and `vcdl.spice` the line |
| `rtl/` | the control logic `kotlane_ctrl`, one SystemVerilog module a file |
| `layout/` | the Magic script that draws the line; the GDS and extraction are built under `build/` and never committed |
| `model/` | the loop model's Verilog-A line and reference clock, its deck template, the d_cosim wrapper of the logic and the fitted typical parameters |
| `benches/` | ngspice testbenches, the model, logic and reset benches, the block measurements of the fit (`benches/fit/`), and the crossings configuration and script |
| `kotlane/` | measurement, fit, model and plotting code |
| `signoff/` | the two sign-off configurations (`kotlane.toml`, the loop; `vcdl.toml`, the drawn line), the locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds inputs written here and `tests/faults/` the planted faults |
| `doc/` | design review, design failures, the crossings note and plots |
