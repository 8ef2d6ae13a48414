# RC reset delay followed the corners

Cause: An RC on xhigh_po in the reset path gave 459, 523 and 386 ps of reset pulse at tt, ss and ff. The resistor follows only its process corner, and gate delays spread 1.7 times from ss to ff.

Fix: A starved PMOS timer biased near threshold from a resistor divider. Its current rises with temperature, which offsets the slower gates at ss. The pulse is 189, 177 and 158 ps at tt, ss and ff (detector bench, schematic). Slow and cold (ss, -40 C) still gives 354 ps.

Figures come from the detector bench at tt, ss and ff, and a scratch run at ss and -40 C, on the schematic.
