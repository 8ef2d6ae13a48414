# tap_buf edges too slow with two inverters

Cause: Two inverters from a 3 fF input into the 50 fF spine gave 85 to 95 ps edges at about 150 uW (tt). The overall gain of about 17 in two stages leaves the inner node slow.

Fix: Four inverters at a fanout of about 2.5 give 73 ps rise and 72 ps fall at 197 uW (buffers bench, tt, schematic).

Figures come from the buffers bench at tt, on the schematic.
