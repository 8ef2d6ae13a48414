export DESIGN_NAME = kotlane_ctrl
export PLATFORM    = sky130hd

# SOURCES
# The RTL is SystemVerilog, so it goes in through the slang front end built into Yosys.
export VERILOG_FILES = $(sort $(wildcard $(abspath $(DESIGN_DIR)/../rtl)/*.sv))
export SDC_FILE      = $(DESIGN_DIR)/kotlane_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no slow view at the specification's 1.71 V, so the slow corner is the one at
# 1.60 V and 100 C, below it. Both corners are repaired, not the typical view alone.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR MARGINS
# Both repairs aim past zero, because the routed parasitics differ from the estimates that
# they work on, and setup repair stalls short of zero on the register bus's write path.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# FLOORPLAN
export CORE_UTILIZATION = 50

# REPAIR AFTER THE TREE
# The stock repair after the tree would keep the port budgets of the ideal clocks, so it is
# skipped and run again in post_cts.tcl once the SDC has been read against the tree.
# SDC_FILE is unset by then, hence the SDC's own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export KOTLANE_SDC = $(SDC_FILE)

# TIE CELL PADDING
# Set before every legalisation: here, and in post_cts.tcl after the tree.
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl

# Four threads saved about 30 s of the bench's 160 s and no CPU time (about 4 minutes
# either way, same layout), so the flow leaves the other cores to the benches beside it.
export NUM_CORES = 2
