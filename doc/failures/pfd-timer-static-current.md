# Detector timer static current

Cause: An always-on timer took 150 uA (477 uW at tt). Series switches above the timer removed its corner compensation.

Fix: The timer current is steered and powered from the flop outputs: 9.5 uA static and 331 uW at 600 MHz (tt), still three quarters of the budget for the small blocks.

Figures come from the detector bench at tt, on the schematic.
