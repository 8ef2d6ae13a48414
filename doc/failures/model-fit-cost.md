# Fit bench spent its budget on netlist reloads and idle line time

Cause: The fit runs in CI at five corners, twice, so it has about 3 CPU-minutes a corner. Its first parts copied the existing benches and went well past that at tt:
- The window edges were searched as the clocks bench does, with `alterparam` and `reset` before every probe. Each reset expands the netlist and the kit models again, about 1.6 s against 0.8 s of analysis, and the 20 probes took 73 s.
- Each line point ran to a stop time of 1 ns plus 20 cell delays at a 2 ps step, about 6.7 s a point. The 28 points of the band tables alone would have taken over 3 minutes.
- The monitor ramp with all four comparators took 25 s at a 2 ns step.

Fix:
- The window probes alter the fb source instead and run 2.1 ns, reading the flag before the second edges. The search costs 17 to 27 s and gives the edges of the clocks bench within its step (132.4 and 127.7 ps against 132.0 and 127.3 ps at ss_cold).
- Each line run stops at the n8 edge (`stop when`), and band 0 takes a 10 ps step, 1.4 times more a band. A point costs 1.3 to 2.4 s. The band tables move by 0.3 % or less against a 5 ps step at the five corners, and a 5 ps step was itself within 0.03 % of 2 ps (127.12 against 127.08 ps in band 0 at vc 1.45 V, tt). The drift runs keep 2 ps, because they compare delays a few tenths of a percent apart.
- The monitor runs at a 5 ns step, and its trip points move by 0.1 mV or less.

We also tried four line instances in one deck, one a band. At vc 1.0 V the run took 29 s of analysis against about 8 s for the four one-line runs, because every step then evaluates all four lines, so the fit keeps one line.

The fit now costs 95 to 140 CPU-s a corner, of which the band tables take 36 to 67 s. These were measured with other simulations sharing the machine. The same fit with a 5 ps table step took 129 to 193 CPU-s in the same conditions, over the budget at ss_cold.

Figures come from scratch runs of the fit decks at tt and from the fit bench at the five corners, on the schematic.
