# Band 3 fell short of 417 ps at the fast corners

Cause: With the resistor-set bias and the first segment sizes, band 3 at the monitor's low trip gave 385.7 ps at ff and 386.3 ps at ff_hot. The fixed current equalled the controlled one at vc = 0.41 V, so each band spanned only 1.4 to 1.6 in delay and four bands covered 3.65 at tt, less than the corner spread needs.

Fix: The fixed resistor is 3.1 times the controlled one (the fixed current equals the controlled one at vc = 0.25 V), so each band spans more, and every load segment grew. The upper segments were then trimmed again, because the overlap of bands 2 and 3 fell to 9.1 % at ss (125 C), where the band ratios are smallest.

Figures come from the line bench at all five corners, on the schematic.
