# Replica transistor in triode at high vc

Cause: A regular pfet_01v8 diode needs about 1.2 V of Vsg at 20 uA, so vcp fell below the source of the vc transistor and the delay stopped following vc above about 1.3 V.

Fix: The bias diodes and the cell's PMOS starving and fixed devices are low-threshold (Vsg about 0.56 V). The PMOS are at L=0.35, the lvt minimum, not twice the minimum length (0.3 um).

Figures come from the line bench at tt, on the schematic.
