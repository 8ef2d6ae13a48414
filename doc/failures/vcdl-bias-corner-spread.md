# Line range missed at the temperature crossings

Cause: The controlled replica set its current as (vc - Vgs)/R and the fixed replica ran from vdd/2 through a Vgs, both on res_xhigh_po (tc1 -1.47e-3 per K, sheet about 15 % either way). The delay at a fixed band and vc therefore followed the threshold voltage and the resistor together. Band 0 at the monitor's high release gave 219.6 ps at ss, 1.71 V, -40 C, over the 208 ps of 600 MHz, and band 3 at the low trip gave 322 ps at ff, 1.89 V, 125 C, under the 417 ps of 300 MHz. The three signed-off corners (tt, ss hot, ff cold) hid both misses.

Fix: Both currents are now set by a voltage across res_high_po (tc1 +514 ppm/K). An amplifier forces vc across one resistor through a replica of the cell's starving PMOS and drives the starving gates directly. A second amplifier forces vdd/2 across a resistor 3.1 times longer for the fixed current. The band 0 top now spreads from 106.2 ps (ff) to 178.9 ps (ss_cold) and the band 3 bottom from 471.4 ps (ff_hot) up, against 208 and 417 ps.

Figures come from the line bench at all five corners, on the schematic.
