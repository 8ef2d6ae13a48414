# Model pump charge was integrated across coarse steps

Cause: The model's up and dn pulses reached the pump through dac bridges with 20 ps ramps. ngspice stepped across the ramps in 3 to 13 ps steps and did not land on their ends, so the few picoseconds by which up outlasts dn were integrated with an error of the size of a step. The charge per picosecond of skew came out about 20 % above I/C, and the 600 MHz bandwidth read 10.7 MHz where a discrete-time loop with the same beta and bias pole gives 8.3 MHz. The reference and n8 edges were also timed in 1 ps steps at first, which moved the static error by 0.4 ps and scattered the gains of a tone run by up to 8 %.

Fix: The bridges switch in 0.01 ps, so each pulse edge is a breakpoint with a step in current, and the step after a breakpoint integrates it exactly. The line and the reference clock bound the step to 0.1 ps within 0.002 cycles of each rising edge and let it grow between edges. Single tones then gave gains of 0.850, 0.637 and 0.371 at 5, 10 and 20 MHz against 0.862, 0.641 and 0.365 from the discrete-time loop.

Figures come from scratch runs of the loop model at 600 MHz in band 1 on the hand-written tt parameters (`tests/cases/model_params_tt.json`).
