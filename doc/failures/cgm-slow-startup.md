# Slow start-up of the constant-gm bias

Cause: The start-up device pushed current into the NMOS diode node, so the diode limited it and the 0.4 pF filter capacitor discharged slowly: 0.5 us after the supply ramp.

Fix: The start-up device pulls the PMOS gate node straight to vss, and the currents settle within a 1 us ramp.

Figures come from the bias bench at tt, on the schematic.
