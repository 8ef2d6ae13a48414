# Line delay falls with supply at the 600 MHz lock point

Cause: The unstarved part of each stage (the switch devices, and the charge that the starving devices' drain nodes dump onto the output) speeds up with supply, whatever the starving current does. At the 600 MHz lock point that part is a large share of the delay, so the line at a fixed vc loses delay as supply rises.

Attempts, all at tt at the 600 MHz lock point with vc held:
- First line, V_T-set currents and a vdd/2 fixed replica: -1.4 % of delay for +1 % of supply (supply step on the locked loop).
- Resistor-set currents, the fixed one from vdd/2: -0.86 %/% with the fixed current equal to the controlled one at vc = 0.41 V, and -0.83 %/% at 0.25 V, which is the line as built (line bench). The 300 MHz lock point gives -0.32 %/%.
- The same with the fixed current held independent of supply: -0.61 %/% (scratch run with an ideal fixed voltage, not kept). The delay spread over the corners would then carry the reference's spread as well.

Fix: none yet. Meeting 0.5 %/% needs a starving current that falls with supply, or a stage whose delay is set more by its starving current. The project rows supply_sensitivity_600 and _300 are kept and the 600 MHz row stands in the pending list with its figure.

Figures come from the line bench at tt and a scratch run of its drift part, on the schematic.
