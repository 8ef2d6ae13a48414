# Model line tables from a single edge out of the DC state

The fit took each band's delay against vc from one n0 edge launched from the DC state. The line running at the reference is different, so the model locked at the wrong vc: after eight cycles at 600 MHz the transistor line was 205.5 ps (ff_hot), 180.0 ps (ff) and 137.6 ps (ss_cold) short of T where the fit said 150 ps, and at 300 MHz in band 3 at tt it ran 4.5 % fast (design review, TR-5). On the extracted line at tt, band 0 at 600 MHz settled 0.4 to 1.3 % slower than its DC table and band 3 at 300 MHz 4.4 to 5.1 % faster.

## Cause

We probed the cell and bias nodes in scratch copies of the fit deck at tt, on the sign-off netlist of bdd3290. Two effects add, with opposite signs.

- The band loads remember the DC state. A mid-node load behind its NMOS switch charges to 1.41 V in the DC state, but only to 1.05 to 1.11 V in a running half period, because the switch passes little above vdd less its threshold. Each mid-node load therefore gives up about 30 % more charge on the first falling edge than on a running one. In band 3 at vc 1.0 V and 300 MHz the first edge took 3460 ps and the second was already within 0.1 % of the settled 3329 ps. With vcn, vcp, vbn and vbp held at their DC values by ideal sources (probe only), the first edge took 3501 ps and the settled line 3329 ps, so the loads alone make the DC edge 5 % slow. Band 0 has no load switched in and shows none of it.
- A lone edge kicks its own bias. Each starving node that switches couples through the gate capacitance of its starving device, pulling vcn up and vcp down, and an edge alone in the line runs on that stronger bias. In the running line these kicks are balanced by the recovery of the edges before, and vcn and vcp sit within 1 mV of their DC values at the n8 edges (6.4 and 7.1 mV off at the first edge). In band 0 at vc 0.55 V the single DC edge took 2056.0 ps, or 2086.9 ps with the bias held. The running line settled at 2083 ps, and at 2079.9 ps with the bias held. The onset of switching makes the bias amplifier ring for 15 to 20 ns, so the running delay needs about 12 cycles at 600 MHz to settle to 0.05 %.

The running delay moves by only 0.2 to 0.3 % over a factor of two in period (band 3 at 1.0 V: 3324.4, 3331.3 and 3338.3 ps at 2.5, 3.33 and 4.0 ns). Where the DC delay is far beyond the period the line loses pulses: band 3 at 0.7 V and 300 MHz (5.20 ns, 1.56 T) never passed its first pulse, and later pulses shrank from 1.51 ns at n0 to 0.62 ns at n8. Run at its own period it settled at 5005 ps.

## Fix

The fit keeps the DC table, one edge a point, for the shape of each band, and scales it by the ratio of running to DC delay. The ratio is measured at four points, band 0 at 0.7 and 1.15 V and band 3 at 0.85 and 1.3 V, in one ngspice session of `benches/fit/running.sp`. Each point runs with the reference at the period equal to its own DC delay, as at lock, but never faster than 600 MHz. So no point runs with more than one pulse inside the line, and band 3 is taken near its 300 MHz lock points. A point runs one period at a time until three edges in a row, from the third edge on, agree within 0.1 %, and their mean is the settled delay. Every edge must lie within 15 % of the DC delay, which catches a lost pulse. The ratio is a straight line in vc within each measured band, and bands 1 and 2 take it interpolated by band index.

| Corner | Ratio at the four points | Worst error of independent running points, new table | Same, old table |
|---|---|---|---|
| tt | 1.0106, 1.0056, 0.9609, 0.9480 | 0.32 % (13 points) | 5.01 % |
| ff | 1.0131, 1.0064, 0.9679, 0.9621 | 0.49 % (7 points) | 3.86 % |
| ss_cold | 1.0079, 1.0042, 0.9640, 0.9500 | 0.29 % (7 points) | 2.84 % |

The independent points lie between the monitor's low trip and high release, at delays between 1.667 and 3.333 ns where the loop can lock, each run with the reference near its own delay within 300 to 600 MHz. The errors are taken against the fitted cubic, so they include the cubic's own miss of the table. The largest errors sit at the low trip at ff, in bands 1 and 2.

The model bench checks the result on transistors with `table_error_pct`: the line, its bias and buffers run at the vc where the fitted cubic gives D = T in the band of the search rules, at 600 and at 300 MHz. It gave 0.13 % at tt, 0.02 % at ff and 0.07 % at ss_cold.

## Runs

Scratch decks at tt on the netlist of bdd3290 for the probes, in plain ngspice, whose DC table matched the sign-off's to the printed digit. `signoff sim` of the model bench at tt, ff and ss_cold for the tables and `table_error_pct`, beside 17, 15 and 10 running points at other band and vc pairs. The line part of the fit took 201, 289 and 295 CPU-seconds at tt, ff and ss_cold (DC table 107, 161 and 160), with four to six other simulations on the machine.
