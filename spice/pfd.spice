.subckt pfd ref fb rst_b up dn vdd vss

* REFERENCE SIDE
XMPAR1 x_up rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge between reset release and the next edge
XMPAR2 a_up ref x_up vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPAR1, 1 fF more on the clock
XMNAR a_up rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the flop, off the timed path
XMPBR b_up a_up vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clear edge, starts the release
XMNBR1 b_up ref y_up vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock next to b, so b keeps its level while the clock is low
XMNBR2 y_up a_up vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock to output delay
XMPOR1 o_up rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pull-up
XMPOR2 up b_up o_up vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pull-up
XMNOR1 up b_up vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump switch input
XMNOR2 up rst vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the pulse one gate after reset
cw_x_up x_up vss 0.5f $ wire estimate
cw_a_up a_up vss 1f $ wire estimate
cw_b_up b_up vss 1.5f $ wire estimate
cw_y_up y_up vss 0.5f $ wire estimate
cw_o_up o_up vss 0.5f $ wire estimate

* FEEDBACK SIDE
XMPAF1 x_dn rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side
XMPAF2 a_dn fb x_dn vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the reference side
XMNAF a_dn rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the reference side
XMPBF b_dn a_dn vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reference side
XMNBF1 b_dn fb y_dn vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the reference side
XMNBF2 y_dn a_dn vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the reference side
XMPOF1 o_dn rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the reference side
XMPOF2 dn b_dn o_dn vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the reference side
XMNOF1 dn b_dn vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reference side
XMNOF2 dn rst vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reference side
cw_x_dn x_dn vss 0.5f $ wire estimate
cw_a_dn a_dn vss 1f $ wire estimate
cw_b_dn b_dn vss 1.5f $ wire estimate
cw_y_dn y_dn vss 0.5f $ wire estimate
cw_o_dn o_dn vss 0.5f $ wire estimate

* STARVING BIAS
* The starving gate sits at 5/22 of the supply. Near threshold the current of a
* short PMOS rises with temperature, so the slow hot corner gets a shorter reset
* delay and the pulse stays within 150 to 200 ps at every corner. A slow process
* at low temperature gets no such help, and the pulse grows to about 340 ps there.
XRBT vdd vbp vss sky130_fd_pr__res_xhigh_po W=0.35 L=19.94 $ 17 parts of 22, about 147 kohm
XRBB vbp vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=5.88 $ 5 parts of 22, same width so the ratio tracks
XMCB vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass against the kick through the starving device
cw_vbp vbp vss 1f $ wire estimate

* RESET TIMER
* The timing node rises when both flops are set and falls only once both are
* clear, so a flop that clears late is never released early. The timing current
* flows from the first flop edge on and is sunk until the second flop is set, so
* at small skews the ramp does not wait for the starving device to turn on.
* The enable acts on the reset driver and not on the timing node, so the detector
* leaves reset one gate after the enable rises and is ready for the next edge.
* The release path is sized so that reset lasts under 0.6 ns at ss. A longer reset
* left too little precharge time before the next feedback edge, and the detector
* missed edges beyond about 250 ps of phase error.
XMPE1 tsrc b_up vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ powers the timer while a flop is set
XMPE2 tsrc b_dn vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ powers the timer while a flop is set
XMPS steer vbp tsrc vdd sky130_fd_pr__pfet_01v8 W=7 L=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sets the pulse width, offsets the faster release
XMND1 steer b_up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks the timing current while either flop is clear
XMND2 steer b_dn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks the timing current while either flop is clear
XMPC1 c1 b_up steer vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the timing current
XMPC2 ramp b_dn c1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steers the timing current
XMNC1 ramp b_up c3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release, sized for a short reset
XMNC2 c3 b_dn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release, sized for a short reset
XMNKI keep rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper drive, off the timed path
XMPKI keep rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper drive, off the timed path
XMNKW ramp keep vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, against leakage while one flop is set
XMPKW ramp keep vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, against leakage while one flop clears
XMNT rst_n ramp vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold against XMPT
XMPT rst_n ramp vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release of rst_n
XMNR rst rst_n c5 vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ release of rst, its gate loads the sensing inverter
XMNH c5 rst_b vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ blocks the release while the enable is low
XMPR rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives both output gates and both flops against the release devices
XMPH rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds reset while the enable is low
cw_tsrc tsrc vss 0.5f $ wire estimate
cw_steer steer vss 0.5f $ wire estimate
cw_c1 c1 vss 0.5f $ wire estimate
cw_c3 c3 vss 0.5f $ wire estimate
cw_c5 c5 vss 0.5f $ wire estimate
cw_ramp ramp vss 1f $ wire estimate
cw_rst_n rst_n vss 0.5f $ wire estimate
cw_rst rst vss 2f $ wire estimate
cw_keep keep vss 0.5f $ wire estimate

.ends pfd
