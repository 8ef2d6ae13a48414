# Loop rang on the line bias poles

Cause: in the first closed loop at tt the error overshot to +27 ps from -406 ps and rang with a period of about 60 cycles. A 20 mV step on vc took 8 to 12 ns to reach vcp and vcn, because the bias diodes ran at a few microamperes into about 1 pF of starving-device gates. Those poles sat near the loop's 10 MHz bandwidth.

Fix: the replica was rebuilt with a wider low-threshold vc transistor and less degeneration, and the loop filter stays at 1 pF. A 1.5 pF and a 2 pF filter were tried and settled more slowly without a better lock. The loop now settles within 80 cycles at tt with an overshoot of about a quarter of the preset error (loop bench, tt, schematic). The poles are still there and come back with the model.

Figures come from the loop bench at tt and a scratch ngspice step of vc into the line bias, on the schematic.
