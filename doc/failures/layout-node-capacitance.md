# Drawn line slower than its schematic

Cause: the first drawn line reached 191.5 ps a cell in its fastest band at ss_cold, against 178.8 ps on the schematic with its wire estimates. The extraction put 2.9 fF of wiring on mid and 3.0 fF on each node n0 to n8, where the schematic estimated 1.0 and 3.0 fF, and the delay follows these two nodes closely. With only their wiring taken out of an early extracted netlist, the band ran at 153.4 ps instead of 191.2 ps. Coupling from the inverter's metal1 source columns and the full drains of the single-finger inverter and band switches made up most of the excess.

Fix: MP, MN and each band switch are drawn as two fingers around one drain on mid or out, and the inverter's columns stay on li with metal1 only at their ends. Wiring fell to 2.5 fF on mid and 2.6 fF on each node, and the fastest band to 180.2 ps at ss_cold.

Figures come from the line bench of signoff/kotlane.toml on the Magic extraction of the drawn line, at ss_cold (scratch runs under build/helper_layout; the stripped netlist is an edited copy of one run's cells.spice).
