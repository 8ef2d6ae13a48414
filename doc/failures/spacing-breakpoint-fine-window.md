# Fine steps forced by breakpoints in the spacing bench

We tried to settle the spacing bench on coarse steps and measure on fine ones within a single transient, by adding a dummy PWL source whose corners lie every T/200 inside the measured window. Each corner is a breakpoint, and ngspice cuts the first step after every breakpoint to a tenth of the gap to the next one, then lets it grow by at most a factor of two a step. Every T/200 interval therefore took about four steps, and the run to reference edge 10.75 took 3110 time points against 2314 for the same run at 200 steps a period throughout (52 CPU-s against 41 CPU-s, ss sample 1 at the table's vc on the extracted line).

The fix is to change the maximum step between a `stop` and a `resume` instead. The deck runs with a step of T/200 and sets `nostepsizelimit` while it settles, which leaves the step to the local error (about 65 a period). ngspice reads the flag again on each resume, so unsetting it gives 200 steps a period from there on, with no extra breakpoints.

Note that the coarse part is not accurate enough to measure. Its edges were up to 10 ps from those of the run at 200 steps a period, so the STEADY check and the spacings use only edges inside the fine windows.

Figures come from single ngspice runs of the ss sample 1 deck with sign-off's start-up file, in a scratch folder of the spacing bench.
