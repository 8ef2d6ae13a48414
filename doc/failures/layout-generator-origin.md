# Kit generators drew every device at the origin

Cause: the sky130 device generators in Magic reset the box to 0 0 before drawing, so each call painted its device at the origin of the cell being edited, wherever the box had been put. The MIM generator also sets a FIXED_BBOX property on that cell.

Fix: layout/vcdl.tcl draws each device once in a cell of its own (vcdl_mp, vcdl_c293 and so on), clears FIXED_BBOX there, and places the device cells in vcdl_cell with getcell at their origin.
