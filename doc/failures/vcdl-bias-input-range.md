# Line bias amplifier lost vc at the bottom of the window

Cause: The amplifier that forces vc across the replica resistor must accept vc from 0.5 to 1.3 V at 1.71 V. A low-threshold NMOS pair alone has its tail in triode below about 0.65 V at ss, -40 C. With a PMOS pair added in parallel and its drain wired straight to vcp, the PMOS device clamped vcp near its own source. At ff, 125 C a low vc needs vcp at about 1.58 V, and the replica current stayed 20 % high at vc = 0.5 V (113 mV of error).

Fix: The PMOS pair's output reaches vcp through an NMOS and a PMOS mirror, and the NMOS pair and its tail were widened for weak inversion. The error is under 8 mV from 0.5 to 1.35 V at tt, ss_cold and ff_hot, and vc reaches vcp with 47 to 76 MHz of bandwidth.

Figures come from scratch ngspice operating-point sweeps and AC runs of the bias with a line as its load, on the schematic.
