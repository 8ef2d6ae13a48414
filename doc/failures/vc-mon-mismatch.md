# Monitor threshold mismatch

Cause: Narrow W=0.35 dividers and load mirrors in weak inversion gave a threshold sigma of 16 mV.

Fix: One W=0.69 divider, long loads and a W=4 pair give 9.4 mV (low) and 4.9 mV (high) in a 19-seed DC run at tt. The low side is still marginal against the band overlap.

Figures come from a scratch ngspice DC sweep over 19 mismatch seeds at tt, on the schematic.
