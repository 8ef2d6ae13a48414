# Tie cell padding stopped detailed placement

Cause: `flow/padding.tcl` first named the tie cell with `get_lib_cells` in `set_placement_padding -masters`. The placer takes master names, not Liberty cell objects, and detailed placement stopped with DPL-0039 in the first scratch run with the padding.

Fix: The padding names `sky130_fd_sc_hd__conb_1` directly. In the routed logic both tie cells now have fill cells on each side.
