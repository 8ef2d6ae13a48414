# Loop bench: the transistors' response against the trend of its held cycles

The transistor run's step response is its run less the trend of its held cycles, because a second transistor run without the step would cost as much again. We checked the trend against such a run, started from the same re-preset vc, at tt (`build/loopbench/exp7`, `main` and `still`) and at ff_hot (`build/loopbench/run1_ff_hot` and `exp8_ffhot_still`).

What failed:
- A first-order trend with its own ratio, fitted over the held cycles, missed the run without the step at tt by 6.5 % of the vc response and by 13 % of the summed error. The run starts within about a picosecond of its static error, so the held cycles barely curve and the fitted ratio went to its bound of 0.98.
- The last n8 edge before the step read 1.1 ps later than the edges before it, because it leaves the line while the stepped edge enters it. It bent the trend, and the ripple figure at tt read 0.84 ps with it and 0.08 ps without it.
- Taking the ratio from the vc steps of the response after its first quarter gave 0.948 at ff_hot, where the held cycles settle much faster, and missed the summed error there by 11 %.

Fix: both trends take the settling ratio from the two-cycle vc steps of the response's second half (0.936 at tt, 0.750 at ff_hot), and the held figures end one cycle before the step's. The response then matches the stepped run less the run without the step within 0.6 % of the vc response and 0.9 % of the summed error at tt, and within 0.3 % and 1.1 % at ff_hot. The charge balance keeps the step's cycle, which it needs for its slope.

Later: once the run held 82 cycles before the step and judged their trend (`loop-bench-settled-start.md`), the held cycles had settled at every corner, and the response is taken against the level of the last 16 held cycles, with no trend. The settling ratio of the response's second half was dropped with it. At ss_cold with the reference at 300 MHz the response settles within some 12 cycles and its second half is ripple, so the ratio read -0.26 a cycle and the bench could not run.
