# Loop command bench had no kit driver cells

Cause: as a command bench the loop reads the sign-off netlist, which carries only the kit cells that the blocks use. The bench's own clkbuf_4 driver was unknown to ngspice and the run stopped on "unknown subckt".

Fix: the loop script includes the kit's cell library after the netlist, so the netlist's copies of shared cells stand and the bench drivers and loads are defined.
