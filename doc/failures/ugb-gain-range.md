# Unity-gain buffer lost gain at the top of its range

Cause: Regular PMOS mirror loads (|Vth| near 1 V at L >= 1) put the NMOS pair in triode at 1.3 V: 41 dB at tt, no function at ss. An all low-threshold version lost the bottom of the range instead.

Fix: Low-threshold NMOS pair, mirror load and output stage with a regular PMOS pair: 51 to 61 dB over 0.5 to 1.3 V.

Figures come from scratch ngspice AC loop-gain runs at tt and ss, on the schematic.
