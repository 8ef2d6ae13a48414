# tap_buf input mismatch

Cause: The first cut used a narrow minimum-length input NMOS (0.55/0.15). With the kit's mismatch its rising delay spread by 7 to 9 ps on a 250 ps line edge, which is most of the tap-spacing budget.

Fix: The input stage is NMOS 0.7/0.3 and PMOS 1.2/0.15 at the same 3 fF input, giving 3.1 ps at tt and 3.4 ps at ss in an 80-instance mismatch transient.

Figures come from a scratch ngspice mismatch transient of 80 tap buffers at tt and ss, on the schematic.
