# Stopped reference held the loop model at its finest step

Cause: The bench's reference frequency followed the select code through a 1 ns RC, so a stopped reference decayed towards zero without reaching it. The 100 MHz cfg_clk and the 600 MHz reference are commensurate, and the stop came at a rising edge. The phase came to rest 0.0006 cycles past that edge, inside the edge window of the line and reference models, and both kept bounding the time step to 1 ps while the frequency stayed above zero. The reference_stop case took about 4 minutes of CPU, most of it in the 5 us without a reference.

Fix: A frequency below 0.1 MHz is taken as zero, so the models stop bounding the step. The phase now comes to rest about 0.6 cycles after the select change, clear of an edge, and the case costs about 13 s.

The figures come from scratch runs of the logic bench on the loop model with the parameters of tests/cases/model_params_tt.json. No transistor is simulated.
