.subckt ref_div clk rst_b clk_ctl vdd vss

* JOHNSON RING
* Four stages with inverted feedback give eight clocks a period and an exact
* half-period high time. Reset clears every stage, which is a legal ring state,
* so a release that reaches the stages on different edges only delays the start.
XDIV0 clk d0 rst_b vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1 $ smallest reset flop, slack is over half a cycle at ss
XDIV1 clk q0 rst_b vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1 $ as the first stage
XDIV2 clk q1 rst_b vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1 $ as the first stage
XDIV3 clk q2 rst_b vss vss vdd vdd q3 d0 sky130_fd_sc_hd__dfrbp_1 $ its own inverted output closes the ring
cw_q0 q0 vss 1f $ wire estimate
cw_q1 q1 vss 1f $ wire estimate
cw_q2 q2 vss 1f $ wire estimate
cw_q3 q3 vss 1f $ wire estimate
cw_d0 d0 vss 1.5f $ wire estimate

* OUTPUT
XOUT q3 vss vss vdd vdd clk_ctl sky130_fd_sc_hd__clkbuf_2 $ keeps the control clock load off the ring

.ends ref_div
