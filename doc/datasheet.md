# kotlane datasheet

kotlane is an eight-phase delay-locked loop for the PHY of a wide
stacked-memory interface, on SKY130 at 1.8 V. It takes the interface clock
between 300 and 600 MHz and returns eight taps spaced T/8. tap8 is in phase
with n0, the reference after ref_rx and the dummy cell d0, one period later,
and tap2 (T/4 after tap8) centres the strobe on data. Every tap follows
ref_in by the delay of ref_rx, d0 and its tap buffer, which the loop does
not remove. Each tap drives 50 fF of clock spine.

The delay line is eight current-starved cells between two dummy cells. Each
starving device has a fixed-current device in parallel, so only part of the
cell current follows the control voltage vc, which lowers the line gain and
the line's sensitivity to noise on vc. A two-bit switched load gives four
geometric bands. A dynamic phase-frequency detector drives a 40 uA
current-steering charge pump onto a single 1 pF MIM capacitor, and a
constant-gm reference biases the pump, its dummy-node buffer and the vc
window monitor. The control logic parks the line at minimum delay in its
fastest band, so harmonic lock is ruled out, searches the bands from fast to
slow, and detects lock and loss of lock. A small register block on its own
clock carries the configuration and status.

```
 ref_in ─► ref_rx ─┬─► d0 ─► n0 ─► c1 ─► n1 ─ … ─► c8 ─► n8 ─► d9
                   │              tap_buf on n1…n8 ─► tap1…tap8 (50 fF spine each)
                   └─► ref_div ÷8 ─► clk_ctl ─► kotlane_ctrl
 n0, n8 ─► pd_buf ─► ref_pd, fb_pd ─► pfd ─► up, dn ─► cp (+ugb) ─► vc
 vc ─┬─ lf: 1 pF cap_mim_m3_1, park switch to vdd
     ├─► vcdl_bias ─► vcn, vcp (controlled), vbn, vbp (fixed) ─► line
     └─► vc_mon ─► vc_low, vc_high, vc_in_low, vc_in_high
 ref_pd, fb_pd, tap2, tap5, pd_en_a ─► sampler ─► early, late, order_ok, pd_en (to pfd)
 cgm_bias ─► pump, buffer and monitor bias
 kotlane_ctrl ─► band0, band1, park, pd_en_a; lock, fail; cfg_clk register bus
```

## Pins

The analog top `kotlane` (`spice/kotlane.spice`):

| Pin | Direction | Function |
|---|---|---|
| ref_in | in | interface clock, 300 to 600 MHz, rail to rail; every tap follows ref_in by the delay of ref_rx, d0 and its tap buffer, which the loop does not remove |
| tap1 to tap8 | out | taps at k·T/8 after n0, each buffered into 50 fF |
| clk_ctl | out | reference divided by 8, the control logic's clock |
| band0, band1 | in | coarse band, from the logic's `band[1:0]` |
| park | in | high parks the line: vc to vdd, detector held in reset |
| pd_en_a | in | detector enable from the logic, retimed on ref_pd inside the sampler |
| early, late | out | window sampler: fb_pd leads or lags ref_pd by more than its window |
| order_ok | out | harmonic check: tap2 and tap5 read as at D = T |
| vc_low, vc_high | out | vc under the monitor's low trip or over its high trip (outer pair) |
| vc_in_low, vc_in_high | out | vc under or over the inner pair |
| vdd, vss | supply | 1.8 V plus or minus 5 % |

The control logic `kotlane_ctrl` (`rtl/`):

| Port | Direction | Function |
|---|---|---|
| clk_ctl | in | control clock, the reference divided by 8 (37.5 to 75 MHz) |
| rst_n | in | asynchronous reset, released synchronously in each clock domain |
| early, late, order_ok, vc_low, vc_high, vc_in_low, vc_in_high | in | from the analog top, two-flop synchronised |
| band[1:0], park, pd_en | out | to the analog top (band0, band1, park, pd_en_a), registered |
| lock | out | lock flag; cleared at once by a reference loss |
| fail | out | the search failed (reference out of range) |
| cfg_clk | in | register clock, 10 to 200 MHz |
| cfg_we, cfg_addr[1:0], cfg_wdata[7:0] | in | register write, synchronous to cfg_clk |
| cfg_rdata[7:0] | out | register read data, combinational from cfg_addr |

## Registers

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 `enable` (reset 1), bit 1 restart (write 1; reads 1 until the control domain has taken it), bit 2 `force_en`, bits 4:3 `band_force`, bit 5 `preset` |
| 1 | STATUS | bit 0 `lock`, bit 1 `fail`, bit 2 `fail_high`, bits 4:3 `band`, bit 5 `ref_lost`, bit 6 `lol` (sticky, write 1 to clear), bit 7 `margin_low` |
| 2 | LOCKCFG | bits 2:0 log2 of the lock count L (reset 3), bits 5:3 log2 of the loss count M (reset 2) |
| 3 | SEARCHCFG | bits 3:0 log2 of the search window W in control cycles (reset 4) |

`fail_high` qualifies `fail`: 1 for a reference above range, 0 for one
below. `margin_low` is set while lock is held and either of the monitor's
inner flags is asserted. The inner flags have hysteresis, so after vc has
dipped under the inner low trip the bit stays set until vc rises above the
inner low release, and likewise at the top. At tt the fit of
`model/params_tt.json` puts the inner low trip and release at 0.697 and
0.735 V and the inner high trip and release at 1.205 and 1.167 V. A
forced band (`force_en`) still parks and releases, unless `preset` is also
set, in which case the line starts in the forced band from the vc it holds.
The parameter `CTRL_INIT` sets CTRL's reset value.

## Operating range

| Quantity | Range |
|---|---|
| Reference frequency | 300 to 600 MHz |
| Supply vdd | 1.71 to 1.89 V |
| Junction temperature | -40 to 125 C |
| Register clock cfg_clk | 10 to 200 MHz |
| Load on each tap | 50 fF of clock spine |
| Process corners signed off | tt, ss, ff, and ss at -40 C (ss_cold) and ff at 125 C (ff_hot), each with its supply and the kit's resistor and capacitor corner |

## Operation

After reset the logic parks the line in band 0 for four control cycles,
with vc pulled to vdd, which is the shortest delay of the fastest band. It
then releases the detector on a ref_pd edge, so the first comparison pairs
a feedback edge with the next reference edge and the loop only adds delay
from there. Each band gets a trial of W control cycles. A band is kept
where vc settles inside the monitor's inner pair, so the locked loop has
room to drift with supply and temperature. vc_low during a trial moves the
search to the next slower band. vc_low in band 3 reports a reference below
range at ff and ff_hot. At tt, ss and ss_cold the line stops carrying the
clock in band 3 above the low trip, and the detector then pumps vc back up,
so vc_low is no report of a reference below range there. vc_high at the end
of band 0's trial reports a reference above range. Lock is
asserted once early, late and both outer flags have been low and order_ok
high for L control cycles. M bad cycles drop the lock and set `lol`. When
the control clock stops for 512 cfg_clk cycles, `ref_lost` clears the lock
pin at once and a restart waits for the reference.

The lock flag is not a frequency check. After a step of the reference while
locked it drops only once M bad control cycles have been counted: in the
fourth design review's runs of the model at tt, 160 ns after a step from
600 to 300 MHz and 73 ns after one from 300 to 600 MHz, and it was never
asserted anew at a wrong delay. Below 300 MHz the search can still lock in
band 3, so the specification's 200 MHz case, at which the search must report
failure, is not met yet and stands in `signoff/pending`
(`review_200mhz_case`).

## Results

The figures come from `signoff run` of both configurations in one run,
named in the first line of each table. Every row is held at the corners
that its configuration names for it, and a blank cell is a corner at which
the row is not held. "Extracted line" is the drawn line extracted by Magic
(capacitance only) with every other block as its schematic, with junction
areas and estimated wire loads. A model figure comes from the loop model
fitted at that corner from block benches on the same netlists. The loop
rows come from the specification's two runs at each corner: the model with
the logic settles from a preset start and asserts lock, and the whole
transistor deck, started at its static error in the same band, shows the
right count and a correction of the right sign, with its 100 ps step. Rows
marked "open" stand in `signoff/pending` with their reasons. The sign-off
command labels this configuration's figures "schematic" or "configured",
since it is of kind models, so the netlist column says what each bench ran.
The static phase error and the ripple are taken on the n8 rising edge less
the n0 rising edge one period before, less T, as the detector compares them
behind identical pd_bufs. The insertion delay from ref_in to the taps is not
part of it.

<!-- results: begin -->
Generated by `python3 -m kotlane.datasheet` from clean-clone CI run of f84d7c0.

**kotlane**

| Row | Limit | tt | ss | ff | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Fastest band on the extracted line, with margin for supply and temperature drift (`delay_fast_margin`) | at most 185 ps | 136.6 | 176.2 | 105.8 | 177.7 | 113.1 | extracted line | met |
| Slowest band on the extracted line, with margin for supply and temperature drift (`delay_slow_margin`) | at least 435 ps | 801.1 | 958.8 | 624 | 1120 | 606.3 | extracted line | met |
| Adjacent bands overlap between the monitor's inner trips, as a share of the wider band's inner range (`inner_overlap`) | at least 2 % | 17.35 | 8.922 | 21.09 | 24.3 | 12.77 | extracted line | met |
| Line delay change for 1 % of supply at the 600 MHz lock point, fixed vc (`supply_sensitivity_600`) | -0.5 to 0.5 %/% | -0.6333 |  |  |  |  | block measurement, extracted line | missed, open |
| Line delay change for 1 % of supply at the 300 MHz lock point, fixed vc (`supply_sensitivity_300`) | -0.5 to 0.5 %/% | 0.314 |  |  |  |  | block measurement, extracted line | met |
| Detector reset pulse at zero skew (`detector_pulse`) | 150 to 200 ps | 178.3 | 186.9 | 163.5 | 177.8 | 162.5 | schematic | met |
| Pump up and down current mismatch over vc 0.5 to 1.3 V (`pump_mismatch`) | at most 5 % | 2.84 | 2.545 | 3.391 | 4.188 | 2.423 | schematic | met |
| Pump charge per picosecond of error within 5 ps of the zero of charge over that 20 to 40 ps from it, each side, at the 600 and 300 MHz lock points (the furthest from 1) (`pump_linearity`) | 0.8 to 1.25 | 1.181 | 1.142 | 1.177 | 3.221 | 1.102 | schematic pump and detector, lock points of the extracted line | missed, open |
| Phase error of zero pump charge at the 600 and 300 MHz lock points (the larger) (`pump_zero`) | -10 to 10 ps | 6.54 | 4.65 | 7.44 | 14.57 | -5.26 | schematic pump and detector, lock points of the extracted line | missed, open |
| Detector release after a ref_pd edge, before the first feedback edge (`release_delay`) | at most 400 ps |  |  | 248.7 |  | 260.2 | schematic | met |
| Window sampler, early edge (`window_early`) | 50 to 208 ps | 91.41 | 135.2 | 69.53 | 132 | 72.66 | schematic | met |
| Window sampler, late edge (`window_late`) | 50 to 208 ps | 91.41 | 132 | 67.97 | 127.3 | 77.34 | schematic | met |
| Harmonic check reads order_ok at D = T (`harmonic_at_t`) | at least 1 | 1 | 1 | 1 | 1 | 1 | schematic | met |
| Harmonic check rejects D = 2T (`harmonic_at_2t`) | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic | met |
| First detector event after release is a down pulse (`first_event_down`) | at least 1 | 1 | 1 | 1 | 1 | 1 | transistors, extracted line | met |
| The model locks from reset at 600 MHz with the band search, vc inside the monitor's outer trips (`cold_start_600`) | at least 1 | 1 | 1 | 1 | 1 | 1 | model, fitted on the extracted line | met |
| The model's lock at 600 MHz holds through supply over 5 % and temperature over 40 K, ramped to add (`drift_hold_600`) | at least 1 | 1 | 1 | 1 | 1 | 1 | model, fitted on the extracted line | met |
| The model's lock at 300 MHz holds through supply over 5 % and temperature over 40 K, ramped to add (`drift_hold_300`) | at least 1 | 1 | 1 | 1 | 1 | 1 | model, fitted on the extracted line | met |
| Searches from reset at the band edges of the corner's fitted tables and at 533 MHz that end without the lock flag held and vc inside the outer trips (`band_edge_search`) | at most 0 | 0 | 0 | 0 | 0 | 0 | model, fitted on the extracted line | met |
| Band edges at which the logic's band differs from the search rules of the model's Python (`band_edge_rules`) | at most 0 | 0 | 0 | 0 | 0 | 0 | model, fitted on the extracted line | met |
| Band-edge locks at which STATUS margin_low differs from the monitor's inner flags (`band_edge_margin_bit`) | at most 0 | 0 | 0 | 0 | 0 | 0 | model, fitted on the extracted line | met |
| The model's lock at the swept reference with the least margin holds through supply over 5 % and temperature over 40 K, ramped to add (`drift_hold_edge`) | at least 1 | 1 | 1 | 1 | 1 | 1 | model, fitted on the extracted line | met |
| Running transistor line at the vc where the fitted table gives D = T, at 600 and 300 MHz in the bands the search keeps, delay less T as a share of T (the larger) (`table_error`) | at most 1 % | 0.1333 | 0.2395 | 0.0191 | 0.07 | 0.0659 | running transistor line against the model's tables | met |
| Share of the sampler's window at the stepped supply left at the tap8 error's peak, on its side, through a 5 % supply step down in 10 ns while locked at 600 MHz, whole transistor deck (`supply_step_margin`) | at least 20 % | 24.13 |  |  |  |  | transistors, extracted line | met |
| Constant-gm output current (`bias_current`) | 7.5 to 14 uA | 10.07 | 10.1 | 10.06 | 8.439 | 11.96 | schematic | met |
| Adjacent bands overlap at the typical corner, as in band_overlap (`band_overlap_typical`) | at least 10 % | 35.95 |  |  |  |  | extracted line | met |
| Closed-loop bandwidth at 300 MHz at the fast hot corner, as in bandwidth_300 (`bandwidth_300_fast`) | 2 to 20 MHz |  |  |  |  | 15.62 | model, fitted on the extracted line | met |
| Fastest band reaches a cell delay of 208 ps (600 MHz) (`delay_fast`) | at most 208 ps | 136.6 | 176.2 | 105.8 | 177.7 | 113.1 | extracted line | met |
| Slowest band reaches a cell delay of 417 ps (300 MHz) (`delay_slow`) | at least 417 ps | 801.1 | 958.8 | 624 | 1120 | 606.3 | extracted line | met |
| Adjacent bands overlap, as a share of the wider band's range (`band_overlap`) | at least 10 % | 35.95 | 30.58 | 38.33 | 40.82 | 33.45 | extracted line | met |
| Adjacent tap spacing error against T/8 at 600 MHz, mismatch, slow corner (`tap_spacing`) | at most 12 % |  | 9.754 |  | 9.584 |  | extracted line | met |
| Adjacent tap spacing error, stretch goal (`tap_spacing_stretch`) | at most 6 % |  | 9.754 |  | 9.584 |  | extracted line | stretch, missed, gates nothing |
| Transistor loop reaches and holds lock at 600 MHz, typical corner (`lock_typical`) | at least 1 | 1 |  |  |  |  | transistors, extracted line | met |
| Transistor loop reaches and holds lock at 600 MHz (`lock`) | at least 1 | 1 | 1 | 1 | 1 | 1 | transistors, extracted line | met |
| Static phase error of the last tap at 600 MHz, no trim (`static_phase_error`) | at most 30 ps | 5.035 | 2.224 | 10.35 | 14.07 | 4.619 | transistors, extracted line | met |
| Deterministic jitter of the last tap from control-voltage ripple, peak to peak (`ripple_jitter`) | at most 10 ps | 0.4132 | 0.6418 | 2.039 | 0.1367 | 0.074 | transistors, extracted line | met |
| Supply power at 600 MHz (`power`) | at most 4 mW | 3.624 |  |  |  |  | transistors, extracted line | met |
| Model against transistors on the response to a 100 ps phase step at 600 MHz (`model_agreement`) | at most 20 % | 38.35 | 37.14 | 111.9 | 5.954 | 19.65 | transistors, extracted line | missed, open |
| Closed-loop bandwidth at 600 MHz (`bandwidth_600`) | 2 to 20 MHz | 11.19 | 7.188 | 11.85 | 14.19 | 12.69 | model, fitted on the extracted line | met |
| Closed-loop bandwidth at 300 MHz (`bandwidth_300`) | 2 to 20 MHz | 16.03 | 10.73 | 14.51 | 9.633 | 15.63 | model, fitted on the extracted line | met |
| Reset to lock flag at 300 MHz, band search included (`lock_time`) | at most 3 us | 1.333 | 1.36 | 1.523 | 1.6 | 1.523 | model, fitted on the extracted line | met |
| Random jitter added to the last tap, 10 kHz to 300 MHz at 600 MHz (estimate) (`random_jitter`) | at most 4 ps | 2.129 |  |  |  |  | estimate: extracted line's sensitivities, device noise, model's loop | met |
| Random jitter added to the last tap, stretch goal (estimate) (`random_jitter_stretch`) | at most 2.5 ps | 2.129 |  |  |  |  | estimate: extracted line's sensitivities, device noise, model's loop | stretch, met, gates nothing |
| Failed checks of the logic's self-checking bench around the model (`logic_bench`) | at most 0 | 0 |  |  |  |  | RTL around the typical model | met |
| Unknown outputs after reset in Icarus (`logic_reset`) | at most 0 | 0 |  |  |  |  | RTL in Icarus | met |
| Violations after detailed routing in the stock OpenROAD flow (`flow_routing`) | at most 0 | 0 |  |  |  |  | routed logic | met |
| Worst setup slack at the slow and fast corners with a 5 % derate (`flow_setup`) | at least 0 ns | 0.5015 |  |  |  |  | routed logic | met |
| Worst hold slack at the slow and fast corners with a 5 % derate (`flow_hold`) | at least 0 ns | 0.1323 |  |  |  |  | routed logic | met |

**vcdl** (the drawn line alone)

| Row | Limit | tt | ss | ff | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Fastest band of the drawn line reaches a cell delay of 208 ps (600 MHz) (`delay_fast`) | at most 208 ps | 136.6 | 176.2 | 105.8 | 177.7 | 113.1 | extracted line | met |
<!-- results: end -->

These slow-end figures (`delay_slow`, `delay_slow_margin`) come from one
edge out of the DC state. On a running 300 MHz clock band 3 stops carrying
the clock before vc reaches the low trip at tt, ss and ss_cold, and band 2
at ss and ss_cold, because the high pulse shrinks along the line, so the
slowest running delay there is well under these figures. The 300 MHz lock
points lie above that point.

## Random jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the random jitter is an estimate from simulated sensitivities
and device noise, made by the model bench at tt (`kotlane/noise.py`,
`benches/noise/`). The line runs open loop at 600 MHz in the band and at the
vc that the model's search keeps. Small charge kicks of 2 fC at offsets
across each transition, in one transient, give the impulse sensitivity of
every node that the tap8 rising edge crosses: a middle cell's two stages,
the receiver, the tap8 buffer and the detector buffers. `.noise` of each
stage's devices at its bias point in the middle of the transition gives the
current noise into that node, thermal and flicker. The eight cells add in
power. Offsets of 10 mV on vcn, vcp, vbn and vbp in a running-line transient
give the line's sensitivity to each bias line, and `.noise` of the line
bias with the line's gate capacitance as its load gives the noise on them,
split between the controlled branch and the fixed-current replica. The
pump's noise reaches vc while both switches conduct, for the detector's
reset pulse each cycle, together with the dummy node's noise shared onto vc
through the switched nodes and kT/C. Noise made in the line is high-passed
by the loop and noise on vc low-passed, with the model's first-order loop
gain at the lock point and the line-bias pole. The result is integrated
from 10 kHz to 300 MHz.

<!-- jitter: begin -->
Generated by `python3 -m kotlane.datasheet` from the model bench at tt in clean-clone CI run of f84d7c0.

| Source | Random jitter, ps rms | Share of the variance, % |
|---|---|---|
| delay cells c1 to c8 | 0.877 | 17 |
| line bias, controlled branch | 0.399 | 3.51 |
| fixed-current replica | 1.66 | 60.8 |
| pump on vc | 0.831 | 15.2 |
| of which the pump's current noise in the reset pulse | 0.529 |  |
| of which the dummy node's noise shared onto vc | 0.632 |  |
| of which kT/C of the switched nodes | 0.108 |  |
| tap8 buffer | 0.215 | 1.02 |
| receiver and dummy cell d0 | 0.315 | 2.19 |
| detector buffers | 0.113 | 0.282 |
| all buffers together | 0.397 |  |
| **total (`rj_ps`)** | **2.13** | 100 |
<!-- jitter: end -->

The estimate leaves out the detector's flops, the sampler, the divider, the
monitor's inputs and supply noise. It takes the loop gain from the charge
deck's slope within 5 ps of the zero of charge at the 600 MHz lock point,
as the model's pump does. The phase noise by source is plotted below.

## Power, figure of merit and area

The power row is judged on the analog top's transistors in the loop bench.
The control logic is not on transistors there, so its power comes from the
flow bench: the routed logic at the typical Liberty view with clk_ctl at
75 MHz (a 600 MHz reference) and OpenSTA's default switching activity, an
estimate rather than a measured workload. Most of it is the flops' clock
load, so it grows with cfg_clk. The figure of merit
is that of "Jitter Analysis and a Benchmarking Figure-of-Merit for
Phase-Locked Loops" (IEEE Transactions on Circuits and Systems II, 2009),
10·log10 of (random jitter / 1 s)² times (power / 1 mW), on the jitter
estimate above.

<!-- budget: begin -->
Generated by `python3 -m kotlane.datasheet` from clean-clone CI run of f84d7c0.

| Power at 600 MHz, tt | mW | Jitter-power figure of merit, dB |
|---|---|---|
| analog top, transistors | 3.62 | -227.8 |
| analog top and logic, cfg_clk at 10 MHz (logic estimated) | 4.34 | -227.1 |
| analog top and logic, cfg_clk at 200 MHz (logic estimated) | 5.72 | -225.9 |

| Part | Area, um2 | From |
|---|---|---|
| drawn line with its coarse band (vcdl) | 3551 | LVS of the drawn layout |
| control logic, standard cells | 9088 | the flow bench, routed |
| other analog blocks | 10079 | estimate: device footprints times the drawn line's 3.97, MIM plates apart |
| **total** | **22718** | |
<!-- budget: end -->

Only the drawn line's area comes from a layout. The logic's is the area of
its standard cells in the routed flow, without the tap and fill cells. The
other analog blocks are not drawn, so their area is an estimate
(`kotlane/area.py`): each block's gate and diffusion area, resistor bodies
and kit cells, multiplied by the ratio of the drawn line's area to its own
such footprint, or its MIM plates with 1 um around them where those are
larger.

## Plots

![Tuning curves](plots/tuning_tt.png)

The tuning curves are the line bench's with eight points a band at tt on
the extracted line (`make tuning` on commit 5580080, whose line bias is the
present one).

![Lock transient](plots/lock_tt.png)

![Phase noise by source](plots/phase_noise_tt.png)

The lock transient (the model's settling from the preset start and the
transistor run with its 100 ps step, tt) is drawn from `make loop` on a
fresh clone of 7e0d963, whose benches are those of the CI run named above
and gave the same figures. The phase noise by source (an estimate, tt) was
drawn from the model bench of the clean-clone CI run of 6578d40, with the
50 uA pump and a total of 1.41 ps, and was not redrawn for the present
2.13 ps.

![Drawn line](plots/layout_vcdl.png)

The drawn line is drawn from its GDS by `make layout-plot`.

## What was run and what was not

Run in the CI run named above, on a clean clone, by `.ci/run`:

- every row of both configurations at its corners, the 30 mismatch samples
  at ss and ss_cold included, and the four planted faults (the band decoder
  and the pump's current in circuits, the lock detector in the logic, an
  open band load in the drawn line), each caught;
- DRC, LVS and extraction of the drawn line;
- the stock OpenROAD flow of the control logic, the logic's bench around
  the typical model and its reset test in Icarus;
- the tests of the measurement code.

Run outside CI and recorded in the README, each with its run: the tuning
curves (`make tuning`), the supply steps of 5 % in 10 ns at tt and ss_cold
(`make supply-step`), the extracted line against its schematic, and the
spacing bench with 300 mismatch samples at ss and ss_cold
(`make spacing-tail`), where one sample at ss misses 12 % (12.05 %).

Not run, or not run on the present design:

- the transistor loop at 300 MHz (`make loop-300`) at the five corners;
- the crossings of the specification's ranges on the drawn design
  (`make crossings` last ran before the line was drawn);
- supply steps faster than 10 ns, and any step at ff_hot that gave a figure;
- the random jitter at any corner but tt, and any measurement of jitter in
  a transient, which ngspice cannot give;
- a gate-level simulation of the routed logic, and its power under a
  measured switching activity;
- a layout of any block but the delay line, so every other block runs as
  its schematic with estimated wire loads.

Rows and findings that are open stand in `signoff/pending` with their
figures and reasons, and CI prints that list. The model's step response
misses the transistors' by more than 20 % at tt, ss and ff, the line's
supply sensitivity misses 0.5 %/% at tt, and the whole IP with its logic is
over 4 mW at tt by the flow's estimate.
