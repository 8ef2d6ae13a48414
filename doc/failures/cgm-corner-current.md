# Bias current out of range at ss_cold and ff_hot

Cause: The beta multiplier's current goes as 1/(mu Cox R^2), and its 18 kOhm res_high_po resistor has a small temperature coefficient (+514 ppm/K) with sheet corners about 14 % away. Both new corners pair the resistor corner with the temperature that moves the current the same way, so the output was 6.85 uA at ss_cold and 15.89 uA at ff_hot.

Fix: The resistor is n+ diffusion (res_generic_nd, W=1 L=149). It rises by 1420 ppm/K and its sheet corners are 10 % away. The output now stays between 8.44 uA at ss_cold and 11.97 uA at ff_hot, with 10.07 uA at tt.

The diffusion resistor brings junction diodes, and ngspice carries their transient conductance into a dc sweep run after a transient. The compliance sweep then found a false state with 55 uA out, so the bias bench now reloads the circuit before that sweep.

Figures come from the bias bench at all five corners, on the schematic.
