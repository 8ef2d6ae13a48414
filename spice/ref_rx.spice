.subckt ref_rx in out clk_ref vdd vss

* LINE PATH
XMNA1 line_b in vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout 3 into the line driver
XMPA1 line_b in vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.75x NMOS: 50 % duty
XMNA2 out line_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy cell and wire, 23 fF in 60 ps
XMPA2 out line_b vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x NMOS: 50 % duty into the line

* DIVIDER PATH
* The divider clock has its own first stage, so the flop's state-dependent clock load stays off the line edge.
XMNB1 div_b in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMPB1 div_b in vdd vdd sky130_fd_pr__pfet_01v8 W=1.1 L=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2.6x NMOS: equal edges
XMNB2 clk_ref div_b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one flop clock pin and wire
XMPB2 clk_ref div_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 2.8x NMOS: equal edges

* WIRING
cw_line_b line_b vss 1f $ wire estimate
cw_div_b div_b vss 0.5f $ wire estimate

.ends ref_rx
