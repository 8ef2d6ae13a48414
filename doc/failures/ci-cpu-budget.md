# CI over its CPU budget

Cause: The clean-clone CI run of c70dc82 used 258.7 CPU-minutes against 200. The loop and model benches took 126 of them, the spacing bench about 57, the line bench about 22, the pump, clocks and detector benches about 27 and the planted faults about 16. We timed scratch copies of the run decks and found four things beyond the work itself:
- The pump bench spent 100 s or more a corner on its 60 ns transient of pulses and park, which gates no row. Its one row, the held-current mismatch, comes from the DC sweep.
- The pump fault reran the whole model bench at ff_hot (fit, drift runs, band-edge sweep, about 12 CPU-minutes), as the only bench that printed the 300 MHz bandwidth there.
- The transistor loop and the fit's band table ran on ngspice's default sparse solver. KLU gave the same edges to 1e-6 ps and took about four fifths of the time on the loop deck and five sixths on the table deck.
- Both sign-off configurations ran at once, so for their first minutes up to sixteen simulations shared eight cores. In scratch tests eight copies of the table deck beside three other simulations each took twice the CPU time of one copy alone, while five copies of the loop deck beside three others took no more than one alone.

We also measured that the start-up file of the sign-off command (`ngbehavior=hsa`) makes the table deck about 1.5 times slower than without it, with the same delays to 0.001 ps. That is the sign-off's setting for the kit and is left as it is. The CPU time of one deck also moved by up to 40 % between runs an hour apart on an otherwise similar load, so every comparison above was made with both variants running side by side.

Fix:
- The pump bench keeps the DC sweep. The pulses and park run is its own bench, `pump_pulses`, which no row uses, so sign-off leaves it out and `make benches` runs it.
- A short bench, `bandwidth`, fits the blocks without the drift runs and gives the 300 MHz bandwidth at the band and vc of the search rules. The row `bandwidth_300_fast` is read from it, so the pump fault reruns about 3 CPU-minutes. On the first bias it gave 13.64 MHz at ff_hot as the model bench did, and 27.1 MHz with the fault.
- KLU in the loop deck, the fit's table deck and the line bench (same figures at tt to the last printed digit).
- The drift runs of the fit take a 4 ps step limit in place of 2 ps. The supply term moved by 1e-4 %/% and the temperature term by 3 % at tt.
- The model's searches, drift runs and logic bench cases take the line's and the reference's edges in 1 ps steps, as the logic bench already did. A search at tt locked in the same cycle with vc 0.3 mV apart in a third of the time, and the model bench at ff_hot gave bandwidths within 0.011 MHz and the lock time within 0.01 us of the CI run of c70dc82.
- The line benches took the window from two slow monitor ramps inside the line deck, with the whole line in the matrix: 84 s of the coarse ramp alone at tt, and about two thirds of the bench. The trips now come from the fit's monitor deck on the monitor alone (about 17 s), which agreed with the old runs to 0.2 mV, and the line deck takes them as parameters, with its own monitor runs and instances removed. The line bench at tt fell from 440 to 140 CPU-seconds on the first bias, with the same band ends and an inner overlap of -7.83 % against -7.88 %, and to 101 s once the monitor left the deck (same figures).
- The spacing bench settles at a relative tolerance of 0.005 and starts its fine part half a period earlier. Six samples of the CI run moved by 0.008 points or less, and a sample took about a fifth less time.
- CI runs the configurations one after another.

Tried and dropped:
- A spacing point B continued from point A's running state: the line bias settles with a 4.5 to 8.4 ns time constant, so B would need more settling than a fresh operating point costs.
- Five settling periods in place of eight in the spacing bench: sample 20 at ss then moved 4.13 ps between its last two edges, over the bench's 3.3 ps limit.
- A 150-step fine window in the spacing bench: 4 % less CPU time, because the local error and not the step limit sets the steps there.
- A loop-bench fit of only the bands that the 600 MHz search visits: at ff and ff_hot it keeps band 2, so only band 3 would be saved.

Figures come from scratch copies of the CI run's decks at tt and ss (side by side with and without each change), `signoff sim` of the pump, bandwidth, loop and line benches at tt and ff_hot, and the pump fault on a patched copy at ff_hot.
