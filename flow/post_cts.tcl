# PORT BUDGETS FROM THE TREE
set ::clock_tree_built 1
source $::env(KOTLANE_SDC)
estimate_parasitics -placement

# REPAIR AND LEGALISATION
repair_timing_helper
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
