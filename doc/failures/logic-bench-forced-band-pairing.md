# Forced-band case never paired edges for 2T

Cause: The first forced-band case wrote CTRL right after rst_n rose, but the register domain leaves reset two cfg_clk edges later. The write that disabled the loop was lost, so the search went on, kept band 1 and locked, and the case failed. With the write delayed, band 3 was forced from park at 600 MHz. Lock never asserted, but order_ok stayed high over the last 64 control cycles, so the line was not at 2T and the harmonic check was not what held lock off.

Fix: The case now locks at 300 MHz, forces band 3 with preset_start and a restart, which keeps vc, and then steps the reference to 600 MHz. The line delay is then 2T. Lock drops 7 control cycles after the step, order_ok is low in all of the last 64 control cycles, and lock never returns. With the planted fault that leaves order_ok out of the lock condition, lock is still held 64 control cycles after the step and the case fails.

The figures come from the logic bench on the loop model, first with the parameters of tests/cases/model_params_tt.json and then with model/params_tt.json (fitted at tt on the schematic). No transistor is simulated.
