# Unity-gain buffer rang at 50 MHz

Cause: A large output gate and low output transconductance against 0.3 pF on the dummy node gave 27 to 42 degrees of phase margin.

Fix: A smaller low-threshold output device and a 0.65 pF Miller capacitor: at least 44 degrees at every corner.

Figures come from scratch ngspice AC loop-gain runs at tt, ss and ff, on the schematic.
