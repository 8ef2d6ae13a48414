# Detector missed feedback edges at ss

Cause: the first transistor loop at ss (600 MHz, band 0) started 228 ps short of T and ran away to vc = 1.62 V. The detector's internal reset lasted about 0.93 ns at ss because each step of its release (flop clear, timing node discharge, sensing inverter, reset driver) took about 200 ps. The feedback flop then had under 250 ps of precharge before the next feedback edge and missed every other one, so the detector acted as a frequency detector and pumped up.

Fix: wider precharge devices (1 um), a faster release path (clear PMOS 2 um, release stack 0.84 um, sensing inverter PMOS 1 um, reset pull-down 0.7 um) and a stronger reset driver (6 um) with a wider timer device (7 um) to hold the pulse. The internal reset is about 0.57 ns at ss and the detector captures every edge from -600 to +400 ps of skew at tt, ss and ff (scratch ngspice runs with kit clkbuf_1 drivers). The zero-skew pulse grew at ss to 221 ps (detector bench, ss, schematic; 191 ps at tt and 152 ps at ff), so the detector's own 150 to 200 ps row is missed at ss and stands in the pending list.

Figures come from the loop bench at ss, the detector bench and scratch ngspice runs of the detector alone, on the schematic.
