# Supply step at ff_hot: no figure within the run

What failed: `make supply-step` at ff_hot gave no figure for either step. The loop bench's supply-step measure refused both runs because the tap8 error was still growing in the 13th of the 16 cycles that follow the start of the ramp, so its peak was not inside the run.

Cause: at ff_hot the line's delay barely moves with supply at the 600 MHz lock point (+0.22 %/% against -0.63 at tt), so the error that the step leaves is small and builds up over the loop's own response rather than during the ramp. At tt and ss_cold the peak falls in the sixth cycle.

Fix: none landed. The row is judged at tt, where the run holds its peak. The steps at ff_hot need a longer run after the ramp.

Figures come from scratch `signoff sim` runs of `make supply-step`'s command on 9d39e33 at tt, ss_cold and ff_hot, extracted line.
