# Pump's switched node capacitance read negative

Cause: The noise budget turns the dummy node's noise into charge on vc through the capacitance of the pump's current-source nodes xp and xn, which move by the difference of vdum and vc each time a switch turns. The capacitance was first taken from the node's admittance at 1 MHz with both switches off. It read -1.03 pF at xp and -35.6 pF at xn. With the switches off each node reaches vdum through its dummy switch, and the unity-gain buffer's closed-loop output impedance at vdum rises with frequency, so the node's admittance is inductive there.

Fix: The capacitance is taken with both switches on, where each node sees the held vc through a conductance alone: 81.7 fF at xp and 45.9 fF at xn. The budget refuses a sum outside 0.1 fF to 10 pF. A second fault of the same deck: an ngspice `let` vector belongs to the plot that was current, so the value of xp was lost after the second `ac`; each value is now printed right after its own analysis.

Figures come from scratch runs of the budget's pump deck at tt (schematic pump, buffer, monitor and bias, vc held at 0.700 V).
