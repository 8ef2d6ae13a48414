# Loop bench: uneven first edges and the cost of the logic

Cause: The first loop bench with the logic through d_cosim ran 239 to 265 cycles a corner at 200 steps a cycle and took 25 to 28 CPU-minutes a corner on an idle machine, over the 30-minute budget once CI loads every core. Its settling count was 1.25 times the model's own settling plus 16 cycles, and each step cost about a fifth more than the loop without the logic. At ff_hot its evaluation then stopped, because the n0 edges out of the DC state gave a second interval 60 ps longer than T, which the search for the phase step took for a step.

A first clean-clone CI run with 140 steps a cycle then timed out at tt, ff and ss_cold after 40 minutes, with every core busy, while ss (249 cycles) took about 31 minutes. At ff_hot the logic's lock flag was still low over the measured cycles, because the preset vc (1.387 V) lay above the monitor's high trip and the logic counts L control cycles of clean flags before it asserts lock, so the flag rose inside the measured window.

Fix: The settling count is now the model's own settling from the same preset plus four cycles, and the bench's check on the 32 measured cycles catches a transistor loop that settles slower. The loop deck runs 100 steps a cycle, so the step noise of the edge times (about 1 ps) now adds to the ripple figure, and the loop bench skips the fit's drift runs, which only the model bench uses. The bench's time-out is 50 minutes. The logic's lock flag is read at the step and at the end of the run. The step is looked for only in the last eight cycles before its known place.

Figures come from `signoff sim` of the loop bench at tt, ss_cold and ff_hot on the schematic (the ff_hot run evaluated again with the fixed search: locked, 2.1 ps static phase error, 2.0 % agreement with the model).

The next clean-clone CI run (100 steps a cycle, 50-minute time-out) still timed out at ff and ss_cold. ss (249 cycles) took about 35 minutes of transistor simulation, and tt, ff_hot and the two that timed out over 40. The step limit barely mattered once the loop was active, because ngspice's step there is set by the edges, so a 30-cycle trial near the start, where the line is still idle, had overstated the gain. Fix, third attempt: every corner now takes the specification's two runs, because the full run cannot fit 30 minutes at any corner under CI load. A 20-cycle trial at tt on an idle machine cost 8.7 CPU-seconds a cycle with the logic through d_cosim and 5.2 without it, so the 200 cycles of the plan need about 30 CPU-minutes before any load. The settling run is the model with the logic through d_cosim, fitted at the corner, from the same preset start 150 ps short of T. The transistor deck now holds the logic's pins at their locked levels through kit buffers and starts 30 ps short of T, which is inside the sampler's window, for 36 reference cycles: release, 14 detector cycles, the 100 ps step and 16 cycles of response. The static phase error is the error at which the pump's charge in a cycle is zero, from a straight line through each cycle's error and vc change, and the model's response is taken against a run of the model without the step from the same preset.

In the clean-clone CI run of 02411c3 the loop bench took 8.9 to 10.6 minutes a corner with every core busy, of which the transistor runs took 4.3 to 5.0 CPU-minutes, and every loop row was met at all five corners (static phase error 1.2 to 17.1 ps, agreement 0.9 to 3.0 %). A first version of the transistor run started 30 ps short of T and released the detector after two cycles. The fitted line then missed the running line by up to 46 ps at ff_hot, so the start left the sampler's window there, and the line bias's own settling from its DC state showed in the ripple figure (5.5 ps at ss). The run now starts at the fitted D = T and releases the detector after six cycles. Moving the release to the sixth cycle first left the seven-cycle release run ending before its own release, so every corner's loop bench stopped with no pd_en edge found; that run now keeps its release after the second cycle.
