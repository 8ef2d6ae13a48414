.subckt pfd ref fb rst_b up dn vdd vss

* REFERENCE SIDE
XMPAR1 x_up rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge between reset release and the next edge
XMPAR2 a_up ref x_up vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPAR1, 1 fF more on the clock
XMNAR a_up rst vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the flop, fast enough for 600 ps of skew at ss_cold
XMPBR b_up a_up vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clear edge, starts the release
XMNBR1 b_up ref y_up vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock next to b, so b keeps its level while the clock is low
XMNBR2 y_up a_up vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock to output delay
XMNDR1 bi_up b_up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on b
XMPDR1 bi_up b_up vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ weak, sets the rise delay
XMNDR2 bd_up bi_up vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rise delay, drives the output gates
XMPDR2 bd_up bi_up vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rise delay
XMPOR1 o_up rst vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ stacked pull-up, settles up before the reset at ss
XMPOR2 up bd_up o_up vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stacked pull-up
XMNOR1 up bd_up vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump switch input
XMNOR2 up rst vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the pulse one gate after reset
cw_x_up x_up vss 0.5f $ wire estimate
cw_a_up a_up vss 1f $ wire estimate
cw_b_up b_up vss 1.5f $ wire estimate
cw_y_up y_up vss 0.5f $ wire estimate
cw_bi_up bi_up vss 0.5f $ wire estimate
cw_bd_up bd_up vss 1f $ wire estimate
cw_o_up o_up vss 0.5f $ wire estimate

* FEEDBACK SIDE
XMPAF1 x_dn rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side
XMPAF2 a_dn fb x_dn vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side
XMNAF a_dn rst vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the reference side
XMPBF b_dn a_dn vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reference side
XMNBF1 b_dn fb y_dn vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the reference side
XMNBF2 y_dn a_dn vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the reference side
XMNDF1 bi_dn b_dn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference side
XMPDF1 bi_dn b_dn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as the reference side
XMNDF2 bd_dn bi_dn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the reference side
XMPDF2 bd_dn bi_dn vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as the reference side
XMPOF1 o_dn rst vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ as the reference side
XMPOF2 dn bd_dn o_dn vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as the reference side
XMNOF1 dn bd_dn vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reference side
XMNOF2 dn rst vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reference side
cw_x_dn x_dn vss 0.5f $ wire estimate
cw_a_dn a_dn vss 1f $ wire estimate
cw_b_dn b_dn vss 1.5f $ wire estimate
cw_y_dn y_dn vss 0.5f $ wire estimate
cw_bi_dn bi_dn vss 0.5f $ wire estimate
cw_bd_dn bd_dn vss 1f $ wire estimate
cw_o_dn o_dn vss 0.5f $ wire estimate

* RESET TIMER
* The timing node charges through a res_high_po resistor once both flops are set,
* and its capacitance is the sensing inverter's gate, so the delay follows R*C
* rather than a threshold voltage. The gates around it still slow down at ss, so
* each output rises two inverters after its flop. Those inverters slow down with
* them and take most of that gate delay back out of the pulse.
* The steering node rises when both flops are set, falls only once both are clear
* and holds in between, so a flop that clears late is never released early. Every
* stack below is split in two halves with the inputs in opposite order, so that
* up and dn see the same load and the same delay.
* The enable acts on the reset driver and not on the timing node, so the detector
* leaves reset one gate after the enable rises and is ready for the next edge.
* The release path is sized so that reset lasts under 0.6 ns at ss. A longer reset
* left too little precharge time before the next feedback edge, and the detector
* missed edges beyond about 250 ps of phase error.
XMPC1 c1 b_up vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ steering pull-up, light load on b keeps the gain near 1
XMPC2 steer b_dn c1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ steering pull-up
XMPC3 c1b b_dn vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ steering pull-up, mirrored half
XMPC4 steer b_up c1b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ steering pull-up, mirrored half
XMND1 steer b_up c2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steering pull-down, off the timed path
XMND2 c2 b_dn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steering pull-down
XMND3 steer b_dn c2b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steering pull-down, mirrored half
XMND4 c2b b_up vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steering pull-down, mirrored half
XRT steer ramp vss sky130_fd_pr__res_high_po W=0.35 L=16.5 $ about 17 kohm, sets the pulse width with the sensing gate
XMNC1 ramp b_up c3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release, sized for a short reset
XMNC2 c3 b_dn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release
XMNC3 ramp b_dn c3b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release, mirrored half
XMNC4 c3b b_up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release, mirrored half
XMNKI keep rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper drive, off the timed path
XMPKI keep rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper drive, off the timed path
XMNKW ramp keep vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds ramp and steer low while one flop is set
XMPKW ramp keep vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, against leakage while one flop clears
XMNT rst_n ramp vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold against XMPT
XMPT rst_n ramp vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release of rst_n
XMNR rst rst_n c5 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ release of rst, its gate loads the sensing inverter
XMNH c5 rst_b vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ blocks the release while the enable is low, wide so it adds little to the release
XMPR rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives both output gates and both flops against the release devices
XMPH rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds reset while the enable is low
cw_c1 c1 vss 0.5f $ wire estimate
cw_c1b c1b vss 0.5f $ wire estimate
cw_c2 c2 vss 0.5f $ wire estimate
cw_c2b c2b vss 0.5f $ wire estimate
cw_steer steer vss 0.5f $ wire estimate
cw_c3 c3 vss 0.5f $ wire estimate
cw_c3b c3b vss 0.5f $ wire estimate
cw_c5 c5 vss 0.5f $ wire estimate
cw_ramp ramp vss 1f $ wire estimate
cw_rst_n rst_n vss 0.5f $ wire estimate
cw_rst rst vss 2f $ wire estimate
cw_keep keep vss 0.5f $ wire estimate

.ends pfd
