# ROUTED DESIGN AT ONE CORNER
# The SPEF is read again after the SDC, because the port loads that the SDC sets are timed
# wrongly until it is.
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# PATHS
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}

# FIGURES
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "6_final.odb holds no DRC markers from detailed routing"
}
puts "corner = $::env(FLOW_CORNER)"
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
puts "violations = [$markers getMarkerCount]"
