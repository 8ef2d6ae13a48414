# Bias diodes below the model's minimum width

Cause: Scaling the bias diodes as the cell width over 8 gave W=0.375 um, for which ngspice has no model bin. Unequal widths also skewed the mirror ratios.

Fix: Diodes of 1 um (NMOS) and 2 um (PMOS) with wider cell devices.
