# Trap ringing in source currents

Cause: After a sharp ramp corner, trapezoidal integration left about 0.23 uA of point-to-point ringing in voltage-source branch currents (ff, 10 ns ramp).

Fix: The bias bench reads currents across sense resistors and averages supply current.

Figures come from the bias bench at ff, on the schematic.
