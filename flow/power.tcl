# ROUTED DESIGN AT THE TYPICAL VIEW
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# OPERATING CLOCKS
# clk_ctl at the 75 MHz of a 600 MHz reference, cfg_clk at both ends of its range. The
# activity is OpenSTA's default, so the figures are estimates, not a measured workload.
proc total_mw {} {
  return [format %.4f [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]]
}
create_clock -name clk_ctl -period 13.333 [get_ports clk_ctl]
foreach {name period} {power_tt_cfg10_mw 100.0 power_tt_cfg200_mw 5.0} {
  create_clock -name cfg_clk -period $period [get_ports cfg_clk]
  set_propagated_clock [all_clocks]
  puts "$name = [total_mw]"
}
