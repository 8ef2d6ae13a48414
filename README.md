# kotlane

kotlane is an eight-phase delay-locked loop for the PHY of a wide
stacked-memory interface on SKY130 at 1.8 V. It takes the 300 to 600 MHz
interface clock and returns eight taps spaced T/8. tap8 is in phase with n0,
the reference after ref_rx and the dummy cell d0, one period later, and tap2
(T/4 after tap8) centres the strobe on data. Every tap follows ref_in by the
delay of ref_rx, d0 and its tap buffer, which the loop does not remove. The
design is judged on random jitter per milliwatt.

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
loop is plain: a dynamic phase-frequency detector, a 40 uA current-steering charge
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

The datasheet (`doc/datasheet.md`) gives the pins, registers, operating
range, every limit beside its figure at each corner, the random jitter
estimate, power and area, and what was run and what was not.

## Quick start

The project needs the tools listed under Tools below, all of which are on
the design machine. On a fresh clone, one command installs the Python
packages and runs the main job, the loop bench at the typical corner (the
model's settling with the logic and the transistor run with its 100 ps
step):

```
make setup loop
```

It prints a line with the bench's first figures and a count of the rest,
then one line a row, met or missed, and draws `doc/plots/lock_tt.png`.
While a row misses at tt the command exits with status 2 (`signoff sim`
exits 1 on any missed row, whether or not it stands in `signoff/pending`,
and make returns 2); today `model_agreement` misses there (38.35 % against
20 % in the CI run of f84d7c0). The run's decks and logs stay in
`build/signoff/kotlane.sim.loop.tt/spec/loop/tt/`, with every figure of the
bench in `command.log`. On a fresh clone of commit 3161c88 with an empty
HOME the command took 6.4 minutes on an idle 8-core machine and exited 2
as described. On a fresh clone of 7e0d963, likewise, it took 9.9 minutes,
printed `model_agreement` missed at 38.35 %, drew the plot and exited 2,
and `make setup test` ended in `661 passed` with status 0. On a fresh
clone of 3734f10 with an empty HOME, on the machine about three times
slower a CPU-second of the CI run of 840fd7b (see Tools), `make setup
test` ended in `661 passed` with status 0 and `make setup loop` took 24.8
minutes, printed `model_agreement` missed at 38.35 %, drew the plot and
exited 2.

The tests of the measurement code:

```
make setup test
```

print one dot a test and end in `661 passed`, with status 0.

Any bench runs alone at one corner with `signoff sim signoff/kotlane.toml
BENCH --corner CORNER --out build/FOLDER` (for example `line`, `model` or
`spacing`; the benches are listed in `signoff/kotlane.toml`), and the
bench targets of the Makefile take a corner, for example `make loop
CORNER=ss_cold` (tt, ss, ff, ss_cold or ff_hot). `make help` lists every
target with its cost, and `make ci` runs the whole CI job.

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
bands. vc_low in band 3 reports a reference below range at ff and ff_hot.
At tt, ss and ss_cold the line stops carrying the clock in band 3 above the
low trip, and the detector then pumps vc back up, so vc_low is no report of
a reference below range there. vc_high at the end of band 0's window
reports a reference above range. Lock needs early, late and both
outer flags low and `order_ok` high for L control cycles. `margin_low` is
set while lock is held and either inner flag of the monitor is asserted.
The flags have hysteresis, so after vc dips under the inner low trip the
bit stays set until vc rises above the inner low release (0.697 and 0.735 V
at tt in `model/params_tt.json`), and likewise at the top. M bad cycles
drop the lock and set the sticky `lol` bit. After a loss with vc_low set the
search continues with the next slower band, and after any other loss it
restarts from band 0. A forced band restarts in itself. When the control
clock stops for 512 cfg_clk cycles, `ref_lost` clears the lock pin at once
and a restart waits for the reference.

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 `enable` (reset 1), bit 1 restart (reads 1 until the control domain has taken it), bit 2 `force_en`, bits 4:3 `band_force`, bit 5 `preset` |
| 1 | STATUS | bit 0 lock, bit 1 fail, bit 2 fail_high, bits 4:3 band, bit 5 ref_lost, bit 6 lol (write 1 to clear), bit 7 margin_low |
| 2 | LOCKCFG | bits 2:0 log2 L (reset 3), bits 5:3 log2 M (reset 2) |
| 3 | SEARCHCFG | bits 3:0 log2 W (reset 4) |

A forced band still parks and releases, unless `preset` is also set, in
which case the line starts in the forced band from the vc it holds. The
parameter `CTRL_INIT` sets CTRL's reset value, so a preset start can act from
reset. The loop bench's settling run on the model starts that way.

The logic goes through the kit's stock OpenROAD flow for sky130hd by one
script, `benches/flow.py`, with its configuration and constraints in
`flow/`: clk_ctl at 125 MHz, well above the 75 MHz of a 600 MHz reference,
so that a reference above range is still reported, and cfg_clk at 200 MHz,
with the two clocks declared asynchronous and nothing else excepted. The
flow repairs and times the slow (ss, 100 C, 1.60 V, the kit's nearest slow
view under 1.71 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 %
derate. A register write lands in the fields on one cfg_clk edge and goes
out to the control domain on the next, because decoding the bus and
comparing the word in one cycle missed setup at 200 MHz on the slow
corner.

## Loop model

The model (`model/`, `kotlane/model.py`) runs in ngspice. A Verilog-A line
takes the reference as a phase ramp and returns smooth clocks at that phase
less its delay, with the delay from the fitted band tables through the
line-bias pole, the supply terms and the temperature coefficient.
XSPICE carries the detector, the sampler, the divider and the monitor, a
behavioural source the pump's fitted currents, and the logic runs through
d_cosim (Verilator). `kotlane/fit.py` measures the blocks on transistors at
the corner: line delay against vc in each band as the line runs, pump
currents against vc, the detector's reset pulse and delay, the charge per
cycle that the detector and pump put on vc against phase error, the bias
pole from a vc step, the monitor's four trip pairs and each flag's delay at
a search's slew, the sampler's window at vdd and at 0.95 vdd, the
capacitance of the vc node with every block on it, and the drift of the line
at both lock points.

- A single edge out of the DC state runs on a bias that its own switching
  strengthens, and meets band loads charged higher than a running half
  period leaves them, so it is up to 1.3 % fast in band 0 and 5 % slow in
  band 3 where the line runs (scratch probes at tt on the extracted line,
  in the design failure note on the line tables). The fit scales its DC table, one edge a point, by the ratio of
  running to DC delay at four points (band 0 at 0.7 and 1.15 V, band 3 at
  0.85 and 1.3 V), each run with the reference at its own delay but never
  faster than 600 MHz until three edges agree within 0.1 %; bands 1 and 2
  take the ratio interpolated by band index. The model bench checks the
  tables with `table_error`: the transistor line at 600 and 300 MHz at the
  vc where the fitted table gives D = T in the band of the search rules.
- The charge deck holds vc at the lock point of 600 MHz and of 300 MHz in
  turn and drives the detector's inputs with ramps as long as the running
  line's own n0 and n8 edges there, at errors in 1 ps steps within 5 ps of
  the zero of charge and at 20, 30 and 40 ps either side of it. It gives the
  zero, the slope within 5 ps of it and each side's chord from 20 to 40 ps.
  While one of the model's flops is set alone its pump gives the chord's
  current, and over the first picoseconds (the reach that carries the chord
  line's charge at the zero) the near slope's, each as a scale of the DC
  currents; the model takes the curve of the lock point nearer its
  reference. The feedback input is delayed by the skew that puts the model's
  own zero on the transistors' offset, and the search rules take the lock
  point at D = T plus that offset. The `charge` bench prints the same curve
  for the rows `pump_linearity` and `pump_zero`.
- Each monitor flag carries the delay that its comparator shows on a
  4 mV/ns ramp (15.0 to 30.4 ns at tt and 12.6 to 34.5 ns over the five
  corners in the CI run of 41f138b, schematic monitor), and the trips
  follow the supply in proportion, as the monitor's own do (0.949 to 0.951
  of each trip at 0.95 vdd, scratch monitor deck at tt).
- The line's supply term is the static change for 1 % more supply on one
  edge, as the drift rows use it, plus a term in the square of the supply
  change and a first-order high-pass of the supply, both fitted from a
  supply step of 5 % down in 10 ns on the running line at the 600 MHz lock
  point with vc held.

The model, loop and bandwidth benches each measure their blocks at the
corner in their own run folder, and share nothing. The loop bench takes the
charge curve at its own reference only, and the bandwidth bench at 300 MHz
only, without the monitor's delays and the window at the stepped supply,
which its forced run does not read. The model bench then
searches from reset at 300 and 600 MHz, ramps supply and
temperature while locked, sweeps a phase modulation for the bandwidth,
steps the locked model's supply by 5 % in 10 ns at 600 MHz and runs
`table_error`. The loop bench goes on to the loop's runs in the band that
the model's search kept (see Results). Searches and drift runs take the
line's and the reference's edges in 1 ps steps, which is enough for flags,
bands and vc, and all other runs in 0.1 ps steps. The `bandwidth` bench is
the model bench cut to the block measurements and the 300 MHz bandwidth in
the band of the search rules, and the pump fault reruns it in place of the
whole model bench.

The model bench also searches from reset at the band edges of the corner's
own fitted tables. At each boundary between adjacent bands the edges are
the references at which the faster band's lock point meets its inner low
trip and its low trip, and at which the slower band's meets its inner high
release and its high release. Each edge gives a reference 0.5 % to either
side. References are kept between 300 and 600 MHz, 533 MHz is added, and
references within 0.2 % of each other are merged, which gives 12 to 16 a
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

At tt the model bench also estimates the random jitter added to tap8
(`kotlane/noise.py`, decks in `benches/noise/`), from impulse sensitivities
that small charge kicks give in one transient of the running line, `.noise`
of the devices at the cycle's bias points, the line's sensitivity to its
bias lines and the pump's noise on vc, each shaped by the model's loop. The
method and the budget by source are in the datasheet. `make noise` runs
the model bench at tt and draws the phase noise by source
(`doc/plots/phase_noise_tt.png`).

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
detector buffers and the line bias as schematics). The monitor's high
release, measured on the monitor's schematic alone as in the loop's line
bench, sets the end of the window, and only that one point of the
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
signoff/kotlane.toml` in the clean-clone CI run of commit 6578d40, and the
loop, model, bandwidth, charge and pump figures from that of f84d7c0 (40 uA
pump, the model's pump on the measured charge curve), unless a figure names
another run, at the five corners of the limits:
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
| Fastest band cell delay (`delay_fast`) | at most 208 ps | line, extracted line | 136.6 | 176.2 | 105.8 | 177.7 | 113.1 | met |
| Slowest band cell delay (`delay_slow`) | at least 417 ps | line, extracted line | 801.1 | 958.8 | 624.0 | 1120.0 | 606.3 | met |
| Adjacent band overlap (`band_overlap`) | at least 10 % | line, extracted line | 35.95 | 30.58 | 38.33 | 40.82 | 33.45 | met |
| Tap spacing, 30 mismatch samples (`tap_spacing`) | at most 12 % | spacing, extracted line | | 9.75 | | 9.58 | | met |
| Tap spacing, stretch (`tap_spacing_stretch`) | at most 6 % | spacing, extracted line | | 9.75 | | 9.58 | | missed, gates nothing |
| Loop locks (`lock_typical`, `lock`) | 1 | loop, model settling and transistor run, extracted line | 1 | 1 | 1 | 1 | 1 | met |
| Static phase error (`static_phase_error`) | at most 30 ps | loop, transistor run, extracted line | 5.0 | 2.2 | 10.3 | 14.1 | 4.6 | met |
| Ripple jitter, peak to peak (`ripple_jitter`) | at most 10 ps | loop, transistor run, extracted line | 0.41 | 0.64 | 2.04 | 0.14 | 0.07 | met |
| Power at 600 MHz (`power`) | at most 4 mW | loop, transistor run, extracted line | 3.62 | (3.31) | (4.13) | (3.11) | (4.68) | met at tt |
| Model against transistors, 100 ps step (`model_agreement`) | at most 20 % | loop, model and transistor run, extracted line | 38.3 | 37.1 | 111.9 | 6.0 | 19.7 | missed at tt, ss and ff, pending |
| Closed-loop bandwidth at 600 MHz (`bandwidth_600`) | 2 to 20 MHz | model | 11.19 | 7.19 | 11.85 | 14.19 | 12.69 | met |
| Closed-loop bandwidth at 300 MHz (`bandwidth_300`) | 2 to 20 MHz | model | 16.03 | 10.73 | 14.51 | 9.63 | 15.63 | met |
| Reset to lock at 300 MHz (`lock_time`) | at most 3 us | model | 1.33 | 1.36 | 1.52 | 1.60 | 1.52 | met |
| Logic bench around the model (`logic_bench`) | 0 failures | logic, RTL and typical model | 0 | | | | | met |
| Unknown outputs after reset (`logic_reset`) | 0 | reset, RTL in Icarus | 0 | | | | | met |
| Random jitter at tt, an estimate (`random_jitter`, stretch 2.5 ps) | at most 4 ps | model bench's noise budget, extracted line | 2.13 | | | | | met, stretch met |
| Logic flow: routing violations, worst setup and hold slack (`flow_routing`, `flow_setup`, `flow_hold`) | 0, at least 0 ns, at least 0 ns | flow, routed logic | 0, 0.50, 0.13 | | | | | met |

The band rows are taken between the vc monitor's own trip points, measured
in the same bench on the monitor alone, on a slow ramp (65 mV/us): the
low trip and the high release are 0.596 and 1.271 V at tt, 0.565 and
1.208 V at ss and ss_cold, and 0.627 and 1.334 V at ff and ff_hot. The
band rows come from one edge out of the line's DC state, which the running
line misses by up to 5 % in band 3 where the line runs (see Loop model);
they were not taken again on the running line. On a running 300 MHz clock
band 3 stops carrying the clock before vc reaches the low trip at tt, ss and
ss_cold, and band 2 at ss and ss_cold, because the high pulse shrinks along
the line, so the slowest running delay there is well under the slow-end
figures of `delay_slow` and `delay_slow_margin`. The 300 MHz lock points lie
above that point. Power is a row at tt only, and the other
corners are shown in parentheses. Ripple jitter comes from a noiseless run
at 100 steps a cycle, so it is deterministic jitter plus the step noise of
the edge times. Random jitter is an estimate from sensitivities and device
noise, never a transient figure; its budget by source is in the datasheet.
The power row leaves out the control logic, which the flow bench estimates
at 0.72 mW with cfg_clk at 10 MHz and 2.09 mW at 200 MHz at tt (routed logic,
typical Liberty, default activity, the same CI run). In the spacing rows every one of the 30 samples at each slow
corner must hold.

The spacing bench runs the extracted line open loop with its tap and
detector buffers at 600 MHz and takes the worst adjacent spacing at D = T,
the wrap gap from tap8 to the next tap1 included. It finds D = T in one
ngspice session with two settled points: point A runs at the band table's
vc and point B at the vc that A's measured delay gives to first order, both
from the operating point with coarse steps at a relative tolerance of 0.005
to half a period before reference edge 8, and 200 steps a period at the
default 0.001 from there to edge 9. Each spacing is interpolated between A and B to
D = T, and a third point is run when B misses T by more than 1 %. In
scratch runs outside CI it agreed within 0.003 points with a run at the
sample's own D = T at ss sample 3 and ss_cold sample 2, where the
three-run bench that it replaces was 0.06 and 0.13 points off. The looser
coarse tolerance moved six samples of the CI run of c70dc82 by 0.008
points or less, and a sample costs 0.5 to 0.8 CPU-minutes. The loop bench gives the same
error closed loop, without mismatch, where the wrap gap carries the static
phase error:

| Spacing error at 600 MHz, extracted line | ss | ss_cold |
|---|---|---|
| Open loop, 30 mismatch samples: worst / mean / sigma, % | 9.75 / 5.70 / 1.71 | 9.58 / 5.59 / 1.65 |
| Samples over the 6 % stretch goal | 13 of 30 | 8 of 30 |
| Closed loop, no mismatch (loop bench), % | 2.3 | 7.0 |
| Static phase error (loop bench), ps | 3.9 | 14.5 |

`make spacing-tail` runs the same bench with 300 samples at each slow
corner and summarises them with `kotlane/tail.py`. On commit 746a22d (the
spacing bench and the extracted line as in the CI run) it took 160.6
CPU-minutes in 20.3 minutes on 8 cores:

| Spacing error at 600 MHz, 300 mismatch samples, extracted line | ss | ss_cold |
|---|---|---|
| Worst / mean / sigma, % | 12.05 / 5.68 / 1.69 | 11.93 / 5.63 / 1.69 |
| Samples over 12 % | 1 (sample 212) | 0 |
| Samples over the 6 % stretch goal | 126 | 113 |

One sample in 300 at ss misses 12 %, at about 3.7 sigma above the mean,
while every one of the row's 30 samples holds. It stands in
`signoff/pending` as `spacing_tail`.

The loop rows take the specification's two runs at every corner, because
the full transistor run from a preset start, about 200 cycles, took over 40
minutes a corner in the clean-clone CI run of 0a9ff60. Each figure names its
run.

- The settling run is the model with the logic through d_cosim, fitted at
  the corner, from a preset start in the band that the model's search kept,
  with the line 150 ps short of T. It must assert the logic's lock flag and
  hold it, with vc inside the monitor's outer trips, to the end of 900
  cycles.
- The transistor runs are the whole transistor deck with the logic's pins
  held at their locked levels through kit buffers. A first run of 25 cycles
  starts at the vc where the fitted line gives D = T and releases the
  detector after ten cycles, once the line has rung out of its DC state.
  The charge balance of its ten detector cycles gives the vc that the main
  run is preset to, through the fitted line, so that the main run starts
  within a few picoseconds of its static error. The main run releases
  after ten cycles, steps the reference by 100 ps 82 detector cycles later
  and runs 32 cycles of response (127 cycles). At tt a supply step of 5 %
  down in 10 ns follows in the same deck, on every block and the logic's
  stand-in buffers and loads (143 cycles); the reference's own driver stays
  on the bench supply. After release the error that the loop holds drifts
  for some 80 cycles at tt as the circuit leaves its DC state (see
  `doc/failures/loop-bench-settled-start.md`), so the step waits for it.
  The held error's change a cycle over the last 16 held cycles (the mean
  of their second half less that of their first, over eight) must stay
  under 0.01 ps. Otherwise the run is repeated with 16 more held cycles, at
  most four times, and past them the static phase error and the agreement
  are not printed, so that their rows fail (`settled`,
  `held82_trend_ps_per_cycle`).
- The reference is 600 MHz unless the bench is given another
  (`signoff sim ... loop --at fref=300e6`, `make loop-300`).
- A seven-cycle transistor run from the preset start gives the first
  detector event after release.

The locked figure needs the settling run's lock and, in the main transistor
run, the tap8 error inside the sampler's narrower window over the held
cycles, both outer monitor flags low, order_ok high up to the step, every
n8 edge within T/4 of the reference edge one period after its own (the
right count), and a pump charge that follows the error with the sign that
corrects it. The static phase error is the mean tap8 error over the last
16 held cycles, with the charge balance (`spe_balance_ps`) beside it, and
the model's own static error at the same band and vc (`model_spe_ps`).
The static phase error and the ripple are taken on the n8 rising edge less
the n0 rising edge one period before, less T, as the detector compares them
behind identical pd_bufs. The insertion delay from ref_in to the taps is not
part of it.
Ripple jitter is the peak-to-peak of the tap8 error over the held cycles
about a cubic in the cycle count, which follows the loop's settling but not
a ripple that repeats within eight cycles. The agreement is the worse of
two parts, each the largest difference of the two responses as a share of
the transistors' largest response over the 32 cycles: vc read once a cycle
between the pump's pulses, and the tap8 error summed over the cycles. The
transistors' response is taken less the level of their last 16 held
cycles, and the model's as its stepped run less its unstepped run from the
same vc. Beside the agreement the bench prints each response's tail gain,
the vc change a cycle per picosecond of line error over the 32 cycles
(`tail_gain_uv_per_ps`, `model_tail_gain_uv_per_ps`). The supply step's
margin is the share of the sampler's window at 0.95 vdd, on the side of the
peak, that the peak tap8 error leaves.

| Loop figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band kept by the model's search | 0 | 0 | 1 | 0 | 1 |
| Settling run (model): preset vc, V | 0.787 | 1.053 | 0.879 | 1.089 | 0.912 |
| Settling run (model): release to lock flag, us | 0.19 | 0.19 | 0.18 | 0.17 | 0.18 |
| Settling run (model): vc at lock, V | 0.701 | 0.895 | 0.798 | 0.945 | 0.821 |
| First transistor run: start vc at the fitted D = T, V | 0.704 | 0.897 | 0.800 | 0.955 | 0.818 |
| First transistor run: charge balance, ps | 4.38 | 2.14 | 13.55 | 14.46 | -5.79 |
| Main transistor run: preset vc, V | 0.702 | 0.897 | 0.794 | 0.947 | 0.823 |
| Main transistor run: held error's change a cycle over the last 16 held cycles, ps | 0.0075 | -0.0003 | 0.0015 | -0.0000 | 0.0002 |
| Main transistor run: first held cycle less the settled level, ps | -0.73 | 0.50 | 2.61 | 0.13 | -0.67 |
| Main transistor run: static phase error, mean / charge balance, ps | 5.03 / 5.55 | 2.22 / 1.95 | 10.35 / 9.71 | 14.07 / 13.58 | -4.62 / -4.73 |
| Model's static phase error at the same band and vc, ps | 6.17 | 2.27 | 4.97 | 14.43 | -5.27 |
| Charge deck's zero of charge at the lock vc (the model's offset), ps | 6.54 | 2.61 | 5.45 | 14.57 | -5.26 |
| Main transistor run: vc change in a cycle per ps of error, uV | 35.1 | 39.8 | 38.3 | 51.0 | 45.6 |
| Tail gain after the step, transistors / model, uV per ps | 20.7 / 45.6 | 54.3 / 52.9 | 83.2 / 46.1 | 97.6 / 107.4 | 49.5 / 61.6 |
| Main transistor run: right count and correction sign | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Main transistor run: spacing error with the wrap gap over the last 8 cycles, no mismatch, % | 4.3 | 1.9 | 5.2 | 6.9 | 0.9 |
| Agreement, vc / summed tap8 error, % | 29.2 / 38.3 | 34.7 / 37.1 | 38.3 / 111.9 | 4.2 / 6.0 | 19.7 / 8.2 |
| Step's vc kick, transistors / model, mV | -3.57 / -3.91 | -3.93 / -5.12 | -3.63 / -4.08 | -4.97 / -5.14 | -4.52 / -5.09 |
| First detector event after release is a down pulse (short transistor run) | 1 | 1 | 1 | 1 | 1 |

The figures above come from the loop bench in the clean-clone CI run of
f84d7c0 (40 uA pump, extracted line). The spacing error over the main run's
last cycles carries the wrap gap of its static phase error. The model's
static phase error comes from the charge deck's zero at the lock vc, and it
meets the transistors' within 1.2 ps except at ff, where the transistors
settle 5.4 ps later than the deck's zero. Every main run had settled at its
first try. The agreement misses the specification's 20 % at tt, ss and ff;
at ss_cold and ff_hot, where the model's tail gain is within 10 and 25 % of
the transistors', it meets it. At tt the transistors' tail gain (20.7 uV
per ps) is under half the model's, where a scratch run with the 50 uA pump
gave 53.9 against 55.9 and an agreement of 14.7 %; the cause is not traced.
The four attempts at the model are in
`doc/failures/model-step-response-agreement.md`.

The project's own rows, from the same run:

| Row | Limit | Bench, netlist | tt | ss | ff | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| Fastest band, margin for drift (`delay_fast_margin`) | at most 185 ps | line, extracted line | 136.6 | 176.2 | 105.8 | 177.7 | 113.1 | met |
| Slowest band, margin for drift (`delay_slow_margin`) | at least 435 ps | line, extracted line | 801.1 | 958.8 | 624.0 | 1120.0 | 606.3 | met |
| Overlap between the inner trips (`inner_overlap`) | at least 2 % | line, extracted line | 17.35 | 8.92 | 21.09 | 24.30 | 12.77 | met |
| Band-edge searches without lock (`band_edge_search`) | 0 | model | 0 of 17 | 0 of 17 | 0 of 12 | 0 of 15 | 0 of 12 | met |
| Band-edge bands against the Python rules, margin_low against the flags (`band_edge_rules`, `band_edge_margin_bit`) | 0, 0 | model | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Drift at the band edge with the least margin (`drift_hold_edge`) | 1 | model | 1 | 1 | 1 | 1 | 1 | met |
| Supply sensitivity at 208 ps (`supply_sensitivity_600`) | within 0.5 %/% at tt | model's block measurements, extracted line | -0.63 | (-0.84) | (-0.18) | (-1.20) | (0.22) | missed, pending |
| Supply sensitivity at 417 ps (`supply_sensitivity_300`) | within 0.5 %/% at tt | model's block measurements, extracted line | 0.31 | (0.02) | (0.54) | (-0.28) | (0.83) | met |
| Cold start at 600 MHz (`cold_start_600`) | 1 | model | 1 | 1 | 1 | 1 | 1 | met |
| Lock holds through supply and temperature drift (`drift_hold_600`, `drift_hold_300`) | 1 | model | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | met |
| Detector reset pulse (`detector_pulse`) | 150 to 200 ps | detector, schematic | 178.3 | 186.9 | 163.5 | 177.8 | 162.5 | met |
| Pump mismatch, vc 0.5 to 1.3 V (`pump_mismatch`) | at most 5 % | pump, schematic | 2.84 | 2.55 | 3.39 | 4.19 | 2.42 | met |
| Pump linearity near lock (`pump_linearity`) | 0.8 to 1.25 | charge, schematic pump and detector at the extracted line's lock points | 1.18 | 1.14 | 1.18 | 3.22 | 1.10 | missed at ss_cold, pending |
| Zero of pump charge (`pump_zero`) | within 10 ps | charge, as above | 6.54 | 4.65 | 7.44 | 14.57 | -5.26 | missed at ss_cold, pending |
| Detector release after ref_pd (`release_delay`) | at most 400 ps, ff and ff_hot | clocks, schematic | (320) | (443) | 249 | (461) | 260 | met |
| Window sampler, early / late (`window_early`, `window_late`) | 50 to 208 ps | clocks, schematic | 91 / 91 | 135 / 132 | 70 / 68 | 132 / 127 | 73 / 77 | met |
| Harmonic check at T and 2T | 1 and 0 | clocks, schematic | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | met |
| Constant-gm output (`bias_current`) | 7.5 to 14 uA | bias, schematic | 10.07 | 10.10 | 10.06 | 8.44 | 11.96 | met |
| Band overlap at tt, for the decoder fault (`band_overlap_typical`) | at least 10 % | line, extracted line | 35.95 | | | | | met |
| Bandwidth at 300 MHz at ff_hot, for the pump fault (`bandwidth_300_fast`) | 2 to 20 MHz | bandwidth (model, band from the search rules) | | | | | 15.62 | met |
| Fitted line tables against the running transistor line at D = T, 600 / 300 MHz (`table_error`, the larger) | at most 1 % | model, extracted line | -0.07 / -0.13 | 0.08 / -0.24 | -0.01 / -0.02 | 0.05 / -0.07 | 0.03 / -0.07 | met |
| Supply step of 5 % down in 10 ns at 600 MHz, share of the window left (`supply_step_margin`) | at least 20 % at tt | loop, transistor run, extracted line | 24.9 | | | | | met |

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
| Band and vc kept by the search at 600 MHz | 0, 0.700 V | 0, 0.894 V | 1, 0.797 V | 0, 0.945 V | 1, 0.819 V |
| Band and vc kept by the search at 300 MHz | 2, 0.700 V | 2, 0.816 V | 3, 0.830 V | 2, 0.866 V | 3, 0.841 V |
| Band-edge sweep: locks with margin_low / smallest distance of vc from an outer trip | 0 / 104 mV | 0 / 101 mV | 0 / 109 mV | 0 / 100 mV | 0 / 109 mV |
| Band-edge sweep: reference of the edge drift case, MHz | 300.0 | 352.3 | 385.0 | 311.5 | 385.1 |
| First-order bandwidth estimate at 600 / 300 MHz, MHz | 8.87 / 11.96 | 4.52 / 7.26 | 10.34 / 11.87 | 4.51 / 6.82 | 10.65 / 12.32 |
| Cold start to lock at 600 MHz | 0.40 us | 0.40 us | 0.56 us | 0.40 us | 0.56 us |
| Relative line gain at 208 / 417 ps, per V | 1.22 / 1.69 | 0.65 / 1.23 | 1.36 / 1.61 | 0.86 / 1.94 | 1.21 / 1.35 |
| Temperature coefficient of delay at 208 / 417 ps, ppm/K | -475 / -498 | -38 / -203 | -546 / -490 | -551 / -1586 | 432 / 236 |
| vc node capacitance at the lock vc, pF | 1.114 | 1.254 | 1.012 | 1.237 | 0.989 |
| Supply step of the locked model, 5 % down in 10 ns: peak tap8 error, ps / share of the window left, % | 61.1 / 38.7 | 80.4 / 46.0 | 29.5 / 61.3 | 127.0 / 13.3 | -10.7 / 86.8 |

The supply step drops or raises every supply of the IP and of the logic's
stand-ins by 5 % in 10 ns while the loop holds lock at 600 MHz, after the
step response. The row `supply_step_margin` judges the step down at tt in
the loop bench. `make supply-step` runs both steps at any corner; its
figures below come from scratch `signoff sim` runs of that command on
9d39e33, whose benches and blocks are those of the CI run, on the extracted
line with every other block as its schematic, and the model's from the
model bench of the CI run.

| Supply step of 5 % in 10 ns, locked at 600 MHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| Down, transistors: peak tap8 error / window at 0.95 vdd on its side, ps | 74.8 / 99.6 (late) | 126.3 / 146.5 (late) | no figure |
| Down, transistors: share of the window left, % | 24.9 | 13.8 | no figure |
| Up, transistors: peak tap8 error / window at 1.05 vdd on its side, ps | -43.9 / 85.6 (early) | -65.4 / 116.0 (early) | no figure |
| Up, transistors: share of the window left, % | 48.7 | 43.6 | no figure |
| Down, model: peak tap8 error, ps / share of the window left, % | 61.1 / 38.7 | 127.0 / 13.3 | -10.7 / 86.8 |

At ff_hot the error was still growing at the end of the 16 cycles that
follow the step, so the bench gave no figure there; that corner needs a
longer run. Each peak falls in the sixth cycle after the ramp starts.

The logic bench runs fifteen cases on the model with the typical corner's
fitted parameters (refitted on the drawn line by `make params`) and four
watchdog cases on the RTL alone in Icarus. Every reference that depends on
the line is taken from the fitted tables. The model cases are lock from
reset at 300, 450 and 600 MHz, a reference 20 % under the one that band 3
holds at its low trip, which must fail (128.91 MHz, with cfg_clk at 200
MHz), a reference above range (950 MHz), a reference that stops while
locked, a step from 300 to 600 MHz while locked, band 3 forced at a
reference that only band 3 holds inside its inner trips (242.93 MHz) and
then stepped to twice that reference, where the harmonic check must hold
lock off, 20 restart writes at random phases, a band edge (336.68 MHz,
locked in band 3 with margin_low set), 20 single CTRL writes of 0x3F over
0x01 that must each start in band 3, supply and temperature ramped while
locked at 300 and 600 MHz, a vc_low forced after the search window, and a
step down to 491.24 MHz while locked at 600 MHz, which must lose lock with
vc_low set and relock in the next slower band. The typical tables leave no
gap between inner ranges, so the band-edge case moves both inner trips
inwards by at least 20 mV, about two sigma of the low trip's mismatch, and
further by the least whole millivolt that leaves a gap with 10 mV between
each band's lock point and its moved trip (89 mV on the typical tables),
and takes the middle of the widest such gap. The references are those of
the logic bench in the CI run named under Results. The logic bench and the watchdog bench define
`KOTLANE_SYNC_SKEW`, under which every synchroniser takes a changed bit one
cycle late at random with a fixed seed, so that the crossings meet their
own skew in simulation. The watchdog cases run 640 cfg_clk cycles at 10 and
at 200 MHz with the reference running (no `ref_lost`) and stopped (the lock
pin cleared after 515 and 481 cfg_clk cycles). All nineteen pass in the CI
run of 6578d40. The reset test asserts reset in every state of the start
machine in 18 scenarios, with bands, forced and preset starts, a returned
band, margin_low, a handshake in flight, loss of lock and reference loss,
checks every output and all four read addresses for x and z, and counts no
unknown output.

![Lock transient](doc/plots/lock_tt.png)

![Tuning curves](doc/plots/tuning_tt.png)

The lock transient shows both runs of the loop bench at tt in the same CI run: the
model's settling from the preset start and the transistor run with its step. The
tuning curves come from `make tuning` on commit 5580080 at tt, on the
extracted line with the line bias of the third inner-overlap attempt,
between the monitor's low trip and high release, with the inner trips'
points included.

## Status

Every analog block is a transistor subcircuit on the kit's devices. The
loop locks at 600 MHz at all five corners by the specification's two runs:
the loop model with the control logic through d_cosim settles from a preset
start and asserts lock, and the whole transistor deck, started settled in
the same band, shows the right count and a correction of the right sign,
with its static phase error, ripple, power, a supply step at tt and its
step response against the model. The loop model is fitted from the block
benches at each corner, with its line tables held to the running transistor
line within 0.24 % at D = T, and gives the bandwidth, lock time, cold start
and drift rows there. Its step response misses the transistors' by more
than 20 % at tt, ss and ff, which stands in `signoff/pending`. The pump's
charge near lock is S-shaped at ss_cold and its zero lies at 14.6 ps there,
so `pump_linearity` and `pump_zero` stand in `signoff/pending` too. The
random jitter estimate at tt meets 4 ps and the 2.5 ps stretch goal. The logic
passes its self-checking bench around the model and its reset test in
Icarus, and the stock OpenROAD flow routes it with no violation and
positive setup and hold slack at the slow and fast corners. The line with
its coarse band is drawn, passes DRC and LVS, and its extraction runs in
every line, spacing, model and loop bench, where every other block is its
schematic with junction areas and estimated wire loads. The search from
reset locks at every band edge of each corner's fitted tables and at
533 MHz at all five corners. Every row of the specification is built; the
datasheet is `doc/datasheet.md`.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machine, with ngspice (with XSPICE and OSDI), OpenVAF, Verilator, Icarus
Verilog, Yosys, OpenROAD with its stock flow scripts under `FLOW_HOME`,
Magic, KLayout's Python module and the SKY130 kit under `PDK_ROOT`. `signoff run signoff/kotlane.toml` (the loop) and `signoff run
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
then runs `signoff run` whole on the two configurations in `signoff/`, one
after another, and prints `signoff/pending`. On a clean clone of commit
f84d7c0 with `../shared` beside it and an empty HOME, it ended in SIGNOFF
PASS for the drawn line and SIGNOFF OPEN for the loop, with only the rows of
`signoff/pending` failing, and exited 0 in 25.8 minutes on 8 cores, while
another job ran up to three simulations on the same machine.
`/usr/bin/time` over the whole run gave 145.8 CPU-minutes (141.9 user,
3.9 system) against the budget of 200. The benches' own CPU lines give:

| Bench | Runs | CPU-minutes each | In all |
|---|---|---|---|
| loop | 5 | 8.3 to 11.1 (block measurements 2.4 to 2.9, main transistor run 3.8 to 6.0) | 46.5 |
| model | 5 | 6.2 to 10.5, the most at tt with the noise budget (3.7) | 37.0 |
| charge | 5 | 2.8 to 3.5 | 16.0 |
| bandwidth (ff_hot) | 1 | 2.4 | 2.4 |
| spacing | 60 | 0.19 to 0.32 | 14.2 |
| line | 5 | 0.68 to 1.96 | 5.6 |
| flow | 1 | 4.5 | 4.5 |
| logic | 1 | 3.8 | 3.8 |
| deck benches, reset, faults, `make test`, layout, DRC, LVS, extraction, installs | | the rest | 15.8 |
| whole CI | | | 145.8 |

The machine's speed has varied by up to 2.5 times between runs: the same
decks took 164.3 to 206.4 CPU-minutes in clean-clone runs of 41f138b to
cc3e176, and their successors 94.1 and 111.3 in runs of 6578d40 and d90ad19.
At the slowest speed seen this run would take well over 200 CPU-minutes. The longer hold before the loop
bench's step (about 2 CPU-minutes a corner), the charge curves at two lock
points in each fit and the charge bench (16 CPU-minutes) are what this
commit added. Two cores would take about 75 minutes at this run's speed.

A clean-clone run of 840fd7b, which changed only the documents, with an
empty HOME on 2026-12-23 ran on a machine about three times slower a
CPU-second than the run of f84d7c0: the charge bench took 7.9 to 10.4
CPU-minutes a corner against 2.8 to 3.5 on the same decks, and its 600 MHz
charge deck at tt took 45.6 CPU-seconds alone on the idle machine. The
model bench at tt and the loop bench at ff did not finish within the
sign-off command's 30-minute time-out, so their rows failed, the loop
ended in SIGNOFF FAIL (the drawn line in SIGNOFF PASS) and CI exited 1
after 381.5 CPU-minutes (374.4 user, 7.1 system) in 66.7 minutes on 8
cores. At that speed the benches are over the budget of 200 CPU-minutes,
and two cores would take over 120 minutes; no bench has been cut for it
yet (`ci_cpu_budget` in `signoff/pending`).

`make crossings` took 46 minutes on 3 cores (107 CPU-minutes) before the
block benches were cut, and `make tuning` 5.3 CPU-minutes on commit 5580080.

## Open items

Everything that is not met or not built yet stands in
`signoff/pending`, one row a line with its reason, and CI prints it.
These are open:

- The power row is judged on the analog top's transistors, 3.63 mW at
  tt. The control logic adds an estimated 0.72 mW with cfg_clk at 10 MHz
  and 2.09 mW at 200 MHz (flow bench in the CI run of 6578d40, typical
  Liberty, default activity),
  so the whole IP is over 4 mW at tt (`power_with_logic`).
- The fourth review's findings on the specification's 200 MHz case, the
  loop at 300 MHz (`make loop-300` exists but is not recorded at five
  corners), the crossings of the drawn design, fast supply steps and this
  README stand as `review_*` rows with their design review ids.
- The pump's charge per picosecond within 5 ps of the zero is 3.2 times its
  chord 20 to 40 ps out at ss_cold at 600 MHz, and the zero lies at
  14.6 ps there (`pump_linearity`, `pump_zero`). Driver designs that meet
  the linearity at every point were run in scratch copies
  (`doc/failures/cp-switch-drivers-linearity.md`) but none is checked on
  the pump bench and the loop yet.
- The model's response to the 100 ps step misses the transistors' by 38.3,
  37.1 and 111.9 % at tt, ss and ff against 20 % (`model_agreement`), and
  meets it at ss_cold (6.0 %) and ff_hot (19.7 %). At tt and ff the
  transistors' tail gain differs from the model's by about a factor of
  two (20.7 against 45.6 and 83.2 against 46.1 uV per ps). Four attempts
  are recorded in `doc/failures/model-step-response-agreement.md`.
- The line loses 0.63 % of delay for 1 % more supply at the 600 MHz lock
  point at tt on the extracted line, against the project's 0.5 %
  (`supply_sensitivity_600`). The model's drift rows hold the lock with it
  at every corner and at every band edge's least margin.
- The supply step leaves 24.9 % of the window at tt, where the row
  asks for 20 %, but 13.8 % at ss_cold (scratch run of `make
  supply-step`), and at ff_hot the 16 cycles after the step did not hold
  the peak, so that corner gave no figure.
- On the running-line tables the search keeps 600 and 300 MHz at tt in
  bands 0 and 2 at 0.700 V, 3 mV above the inner low trip of 0.697 V. The
  logic bench's drift case at 300 MHz holds lock but counts 338 samples
  with vc under the inner low trip (`drift_300_inner_trip_samples`).
- The line bench's band rows and the drift rows' supply and temperature
  terms come from one edge out of the DC state, which the running line
  misses by up to 5 % in band 3 where the line runs; they were not taken
  again on the running line, whose slowest delay at tt, ss and ss_cold lies
  well under the slow-end rows (see Results).
- At the crossings (`doc/crossings.md`) band overlap falls to 4.9 % at ss
  with res and cap low, the constant-gm output leaves its 7.5 to 14 uA row
  at ss with res and cap low and at ff with them high, and the detector's
  reset pulse, timed by R*C, leaves its 150 to 200 ps row at four of the
  five crossings (127.9 to 242.7 ps). The crossings ran on the schematic
  before the line was drawn, and the pump and monitor benches there before
  the pump's cut to 50 uA and the monitor's inner pair. None was repeated
  since.
- The static phase error meets its row, but the plan's target of 10 ps is
  missed at ff (10.3 ps) and ss_cold (14.1 ps).
- The 400 MHz reference with a 25 MHz cfg_clk of the first review was not
  run.
- `make line-compare` was not run on the present benches.
- One of the 300 mismatch samples at ss of `make spacing-tail` misses the
  12 % of `tap_spacing` (12.05 %), see Results.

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
