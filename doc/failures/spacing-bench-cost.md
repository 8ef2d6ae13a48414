# Spacing bench spent its CPU on settling cycles

Cause: The spacing bench ran three transients a sample, each from its operating point for nine cycles at 400 steps a cycle, to measure edge 7 and the wrap after it. Seven of the nine cycles only let the bias amplifiers settle. One sample took about 79 CPU-s on a nearly idle machine here, and 1.7 to 3.3 minutes in the last CI run under full load, about 140 CPU-minutes for the 60 samples.

We first tried one transient in which vc steps through the three values. It saves nothing, because a 70 mV step of vc takes longer to settle than the start from the operating point:
- At ss sample 1 the line delay first moved by less than 0.002 T a cycle at the eighth edge after each step (13.5 ps a cycle at most), against edge 7 from the operating point. A 35 mV step still needed six edges.
- At ss_cold sample 1 a step needed seven edges (17.9 ps a cycle at most), against edge 5 from the operating point.

The step matters only where edges are measured. With the old three runs at coarser steps (two runs at a time), error_pct of ss sample 1 moved against 400 steps a cycle as follows.

| Steps a cycle | error_pct (%) | Change (points) | CPU-s |
|---|---|---|---|
| 400 | 3.7605 | | 84.2 |
| 200 | 3.7668 | +0.006 | 50.4 |
| 150 | 3.7254 | -0.035 | 45.5 |
| 100 | 3.8708 | +0.110 | 31.8 |
| 50 | 5.0421 | +1.282 | 18.0 |

Fix: Each control voltage now gets a settling run at 50 steps a cycle and a measure run at 200. The settling runs of a sample share one deck, end exactly at the rising edge of reference cycle 6 and write every node voltage with `wrnodev`. Each measure run is a deck of its own that starts from those voltages through `.ic`, with the reference pulse starting at once, and lasts 2.75 cycles. Edge 7 is measured and checked against edge 6 as before, and the fourth run when T is not bracketed works the same way.
- A measure run from the saved voltages repeats an uninterrupted run at the same step to 0.02 ps (ss sample 1, vc 0.769 V), which also shows that every deck of a sample draws the same mismatch.
- The settling step does not reach the result. Settling at 25, 35, 50 and 100 steps a cycle gave the same error_pct of ss sample 1 within 0.001 points.
- An edge is still in the line when a measure run starts, so n8, tap7 and tap8 see an extra rising edge first. Each net's edge is therefore taken from a one-period window centred on its nominal delay after the n0 edge, and a window that holds no edge or two fails.
- `wrnodev` prints six digits, which moves vcp by at most 5 uV. The script refuses a state file recorded at another time or for another vc.

Old and new bench on the same seeds:

| Corner | Sample | vc_at_t old (V) | vc_at_t new (V) | error_pct old (%) | error_pct new (%) | Change (points) |
|---|---|---|---|---|---|---|
| ss | 1 | 0.8300 | 0.8306 | 3.7605 | 3.7678 | +0.007 |
| ss | 2 | 0.8094 | 0.8101 | 3.8657 | 3.8649 | -0.001 |
| ss | 3 | 0.8685 | 0.8692 | 6.2395 | 6.2351 | -0.004 |
| ss | 4 | 0.8525 | 0.8533 | 9.5018 | 9.4925 | -0.009 |
| ss_cold | 1 | 0.9406 | 0.9409 | 4.0770 | 4.0698 | -0.007 |
| ss_cold | 2 | 0.9069 | 0.9072 | 3.8707 | 3.8541 | -0.017 |
| ss_cold | 3 | 0.9784 | 0.9788 | 5.4482 | 5.4570 | +0.009 |
| ss_cold | 4 | 0.9479 | 0.9483 | 8.6324 | 8.6220 | -0.010 |

Every change is below 0.02 points. The new bench finds vc at D = T 0.3 to 0.8 mV higher, because the line is about 0.5 ps slower at 200 steps a cycle.

One sample of each bench was timed with `time` on the same seed, one after the other, with the rest of the machine nearly idle (load average 1.4 to 2.4). At ss sample 1 the old bench took 79.4 CPU-s and the new one 31.2 (0.39 of it). At ss_cold sample 1 they took 78.7 and 26.4 CPU-s (0.34). Five more pairs timed while other simulations filled three to eight cores gave ratios of 0.44 to 0.53, so under a full CI load the saving may come out near one half. The settling runs take about half of the new cost, and the four ngspice starts with their operating points about 9 s.

A full run of 30 samples at ss and at ss_cold with the new bench took 51.5 CPU-minutes (about 52 CPU-s a sample, -j 2 with three to seven cores busy). Nine samples needed the fourth run. Samples 1 to 4 gave the figures in the table above.

| Corner | error_pct worst (%) | error_pct median (%) | sigma_pct (%) | settle_ps worst |
|---|---|---|---|---|
| ss | 9.80 | 5.54 | 1.69 to 4.94 | 2.69 |
| ss_cold | 10.01 (sample 23) | 5.37 | 1.65 to 5.29 | 0.56 |

The tap_spacing row (12 %) is met, and the stretch row (6 %) is missed by 22 of the 60 samples. The worst step at edge 7 (2.69 ps at ss) stays under the 3.33 ps that the steadiness check allows.

Figures come from scratch runs of sample 1 at ss and ss_cold, from `signoff sim` of the old and new spacing bench with 4 samples at ss and at ss_cold, and from `signoff sim` of the new bench with 30 samples at both corners, all on the schematic.
