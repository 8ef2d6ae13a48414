# CLOCKS
create_clock -name clk_ctl -period 8.0 [get_ports clk_ctl]
create_clock -name cfg_clk -period 5.0 [get_ports cfg_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet only through the two-flop synchronisers and the toggle handshake of the
# configuration word, which holds the word steady until it is acknowledged.
set_clock_groups -asynchronous -group clk_ctl -group cfg_clk

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports {band[*] park pd_en}]   ;# wiring to the line's switches and the sampler

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built, and
# from the ideal edge before it. The loads must be set before this.
source /opt/signoff/sdc.tcl
set ctl [at_mean_arrival clk_ctl]
set cfg [at_mean_arrival cfg_clk]

# ANALOG FLAGS
# The flags change at any time against clk_ctl and each lands on a synchroniser's first
# stage, so half a period only bounds the wire from the analog top.
set flags [get_ports {early late order_ok vc_low vc_high vc_in_low vc_in_high}]
set_input_delay {*}$ctl -max 4.0 $flags
set_input_delay {*}$ctl -min 0.0 $flags

# RESET
# rst_n is released at any time and clears the reset synchronisers of both domains, so it is
# timed against each clock.
set_input_delay {*}$ctl -max 2.0 [get_ports rst_n]
set_input_delay {*}$ctl -min 0.0 [get_ports rst_n]
set_input_delay {*}$cfg -max 2.0 [get_ports rst_n] -add_delay
set_input_delay {*}$cfg -min 0.0 [get_ports rst_n] -add_delay

# CONTROL OUTPUTS
set controls [get_ports {band[*] park pd_en fail}]
set_output_delay {*}$ctl -max 1.6 $controls
set_output_delay {*}$ctl -min 0.0 $controls

# lock is the control domain's lock gated by the register domain's mask, so it is timed
# against both clocks.
set_output_delay {*}$ctl -max 1.6 [get_ports lock]
set_output_delay {*}$ctl -min 0.0 [get_ports lock]
set_output_delay {*}$cfg -max 1.0 [get_ports lock] -add_delay
set_output_delay {*}$cfg -min 0.0 [get_ports lock] -add_delay

# REGISTER BUS
# The master's flop takes about 0.9 ns from its clock to its output at the slow corner, so
# 1.0 ns of each cycle is left outside, the least that covers it.
set bus_inputs [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]
set_input_delay {*}$cfg -max 1.0 $bus_inputs
set_input_delay {*}$cfg -min 0.3 $bus_inputs
set_output_delay {*}$cfg -max 1.0 [get_ports {cfg_rdata[*]}]
set_output_delay {*}$cfg -min 0.0 [get_ports {cfg_rdata[*]}]
