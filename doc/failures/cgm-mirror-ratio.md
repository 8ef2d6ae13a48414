# Bias output ratio 1.81 instead of 2

Cause: A single W=8 output device against the W=4 diode sits at a different threshold through narrow-width effects.

Fix: Every output is two identical units of the diode (m=2).

Figures come from the bias bench at tt, on the schematic.
