# Block benches spent their time on idle steps

Cause: In the last CI run, with every core busy, the line, pump, clocks and detector benches took 46, 28, 17 and 12 CPU-minutes over the five corners, and the planted decoder fault runs the line bench at every corner again. We split each deck's analyses into scratch copies at tt and timed them:
- The line bench's two monitor runs took about 120 s of its 390 s. The reference was held low by a pulse source at 0 V, which still sets a breakpoint at each of its edge times, and every breakpoint cut the step to a few ps. The runs took 7600 steps where the 5 ns limit allows about 1800.
- The line bench's eight band points took most of the rest. Each ran at a 2 ps step limit to a stop time of 1 ns plus 20 cell delays, while the n8 edge comes after about 1 ns plus 8.
- The pump bench's transient ran 30 000 steps at a 2 ps limit. The held pumps and the bias block, which only the DC sweep uses, took over half of every step, because they stay in the matrix.
- The clocks bench ran 20 window probes of 6.5 ns, each after a `reset`, next to a 40 ns run.
- The detector bench ran 8.6 ns at a 2 ps limit.

Fix:
- Line: the reference's first edge is moved past the monitor runs, and the rough triangle becomes a 2 us fall from park. Each band point stops at its n8 edge (`stop when`), and the step limit starts at 5 ps in band 0, 1.4 times more a band.
- Pump: a 6 ps step limit. The transient first ended at 54.5 ns, just after the last sample, but in the next clean-clone CI run the park measure at ss then found no crossing, because the parked vc crosses 1.7 V only 54.7 ns into the run there, where vdd is 1.71 V. That voided the pump run at ss and its mismatch row, so the transient again runs to 60 ns (park_ns 53.6 at ss in a `signoff sim` of the pump bench at all five corners).
- Clocks: the probes alter the fb source instead of a parameter, so the netlist is not rebuilt, and read the flag at 2 ns, before the second edges, as the fit's window search does.
- Detector: a 5 ps step limit.

| Bench | CPU s at tt, before | CPU s at tt, after |
|---|---|---|
| line | 318 | 106 |
| pump | 336 | 106 |
| clocks | 186 | 103 |
| detector | 139 | 75 |

The gated figures, before and after:

| Figure | tt, before | tt, after | ss_cold, before | ss_cold, after |
|---|---|---|---|---|
| line.delay_min_ps | 136.974 | 137.000 | 178.776 | 178.786 |
| line.delay_max_ps | 582.603 | 582.584 | 812.546 | 812.556 |
| line.overlap_pct | 21.732 | 21.696 | 27.624 | 27.605 |
| line.low_trip_v | 0.595769 | 0.595932 | 0.564107 | 0.564143 |
| line.high_release_v | 1.27078 | 1.27097 | 1.20811 | 1.20825 |
| pump.mismatch_pct | 2.78182 | 2.78182 | 4.16261 | 4.16261 |
| detector.pulse_ps | 178.322 | 178.308 | 177.882 | 177.806 |
| clocks.tau_early_ps | 91.4062 | 91.4062 | 132.032 | 132.032 |
| clocks.tau_late_ps | 91.4062 | 91.4062 | 127.344 | 127.344 |
| clocks.order_ok_t, order_ok_2t | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| clocks.pd_en_delay_ps | 319.889 | 319.889 | 460.856 | 460.856 |

The pump's transient figures gate nothing but are kept meaningful. At 6 ps the phase error equivalents moved by 0.24 ps or less (spe_hi_ps from 2.07 to 2.21 ps at tt and from -1.88 to -2.12 ps at ss_cold), the per-cycle step by under 1 %, the ripple by 0.05 mV or less and the pulse widths by 0.1 ps or less.

We also tried:
- Pump step limits of 8 and 10 ps, which moved spe_hi_ps by 0.35 and 0.5 ps at tt. A tighter reltol or trtol at 10 ps did not bring it back, so the error follows the step limit itself.
- A `.if` on a parameter, to leave the held pumps out of the pump's transient after `alterparam` and `reset`. With a `.if` in the deck, ngspice stopped at the kit's capacitor models, whose parameters (crdlp1 and others) the kit never defines.
- Idle tap and divider sources during the clocks bench's probes. The window edges moved by one bisection step (1.6 ps), so every source keeps running.
- A 30 ps limit on the clocks bench's 40 ns run, which moved pd_en_delay_ps by 0.5 ps for about 5 s.

The pump bench could lose about a third more by measuring the held currents on the middle pulse pump, which would leave the held pumps out of the transient. That changes the circuit under the gated mismatch, so it was not done.

A scratch copy of the new line deck with the planted band decoder fault gives an overlap of -26.8 % at tt, so the fault is still caught.

Figures come from `signoff sim` of each bench at tt and ss_cold on the schematic, before and after the change, and from scratch copies of the run decks. The CPU times in the table were taken with at most one other simulation on the machine. With more load they spread widely (after the change, 74 to 117 s for the line bench and 90 to 135 s for the pump bench at tt).
