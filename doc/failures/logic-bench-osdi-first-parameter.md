# Edge step of the loop model ignored by the logic bench

Cause: The logic bench sets a 1 ps edge step (fine_step) on the line and reference models, and first wrote it straight after the parenthesis of each model card, as in `vcdl_line(fine_step=1p vdd=1.8 ...`. ngspice drops the first parameter of an OSDI model card written that way, so both models kept their 0.1 ps default. The lock_300 case took 318 700 accepted time points for 3.35 us of simulated time and about 13 s of CPU. A small deck showed the same with `phase_clock(vdd=1.0)`, which gave a 1.80 V clock, while `phase_clock( vdd=1.0)` gave 1.00 V.

Fix: The bench writes its parameter after a space, `vcdl_line( fine_step=1p vdd=1.8 ...`, and the lock_300 case now costs about 6 s. Note that the model's own cards begin with vdd, which is dropped the same way and falls back to its default of 1.8 V, so they hold only at 1.8 V.

The figures come from scratch runs of the logic bench on the loop model with the parameters of tests/cases/model_params_tt.json. No transistor is simulated.
