# Spacing bench with one run and a first-order correction

We tried a spacing bench with one transient a sample. vc is set to the band table's value for D = T, the run goes uninterrupted at 200 steps a period to reference edge 9, and edge 9 is measured once the line delay has moved by less than 0.2 % of T from edge 8. Every cell delay, read from the line nodes, is then scaled by T/D, the tap buffers keep their own delays and the wrap takes up the rest. It cost 40 CPU-s a sample (ten samples in 399 CPU-s, with seven to eight cores busy), against 94 CPU-s for the bench with three settling runs and three measure runs (937 CPU-s for the same ten samples).

What failed: the correction is only as good as the assumption that every cell stretches by the same factor, and mismatch puts the line 2 to 7 % from T at the table's vc. Against the three-run bench on the same seeds:

| Sample | Line delay at table vc, % from T | error_pct, three runs | error_pct, one run corrected | Change (points) |
|---|---|---|---|---|
| ss 1 | +1.30 | 3.2697 | 3.2536 | -0.016 |
| ss 2 | -1.87 | 4.1510 | 4.1308 | -0.020 |
| ss 3 | +2.84 | 5.3389 | 5.5504 | +0.212 |
| ss 4 | +0.25 | 2.5881 | 2.5908 | +0.003 |
| ss 5 | +4.55 | 3.3836 | 3.4197 | +0.036 |
| ss_cold 1 | +2.05 | 2.9208 | 2.9214 | +0.001 |
| ss_cold 2 | -2.47 | 4.3192 | 4.2892 | -0.030 |
| ss_cold 3 | +4.13 | 4.9800 | 5.3228 | +0.343 |
| ss_cold 4 | +0.57 | 2.9789 | 3.0112 | +0.032 |
| ss_cold 5 | +6.71 | 3.6193 | 3.7425 | +0.123 |

The vc at D = T that both benches find agrees within 1.3 mV. A reference run of ss sample 3 at its own vc for D = T (0.9045 V, line 0.06 % from T) gives 5.399 %, so the corrected single run is 0.15 points high there and the three-run bench 0.06 points low. A sample more than 8 % from T would also fail the bench outright.

Fix: none landed. The one-run bench stays out until its run point is within about 0.5 % of T, where the same correction moves a figure by a few hundredths of a point. That needs a second settled point in the same run (a vc step through `alter` and `resume`, which works in ngspice 45), and the step after a 0.1 V correction takes about eight more cycles to settle.

Figures come from `signoff sim` of both benches with five samples at ss and at ss_cold on the extracted line (`build/cost/old` and `build/cost/new1`), and from one ngspice run of the sample 3 deck with sign-off's start-up file.
