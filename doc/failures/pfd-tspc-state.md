# TSPC flop lost its state

Cause: The B node was precharged on the low clock phase, so up and dn ended at the clock's falling edge and the flop acted as a pulse generator.

Fix: The precharge was removed. The clock NMOS now sits next to B, because charge sharing through the A-gated NMOS pulled a floating B to 1.15 V at ss.

Figures come from the detector bench at ss, on the schematic.
