# Pump up branch delivered less charge

Cause: The up source node carries about 75 fF, mostly the drain of the 112 um source, and re-settles through a switch of about 2 kOhm after every transfer. Up delivered about 26 ps less charge than dn at tt (35 ps at ss).

Fix: The up switch is driven on fast and hands the current back to the dummy late, and the dn gate pull-up is slightly weaker. Balance is within 5 ps at five corners (pump bench). A first fix with a minimum PMOS pull-up centred tt but gave +39 ps at ss and was dropped.

Figures come from the pump bench at tt, ss and ff and scratch runs at the two crossings, on the schematic.
