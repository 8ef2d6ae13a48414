# Settling detected on a turning point

Cause: the settling rule (the means of two successive 16-cycle windows within 1 ps) was met at the peak of a slow ring, and the 32 cycles right after it still drifted, so a loop that locked a little later was flagged unlocked.

Fix: the loop bench still requires settling within the count, and then measures lock, static phase error, ripple and power over the last 32 cycles of the fixed 200-cycle run.

Figures come from the loop bench at tt, on the schematic.
