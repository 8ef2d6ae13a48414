kotlane noise: running line open loop with small charge kicks

.include spice/vcdl.spice

* SUPPLY AND CONTROLS
.param tmax=0
.param period=0
.param control=0
.param code=0
.param tstop=0
Vsup vdd 0 {vdd}
Vvc vc 0 {control}
Vband0 band0 0 {vdd * (code - 2 * floor(code / 2))}
Vband1 band1 0 {vdd * floor(code / 2)}

* REFERENCE PATH
Vref ref 0 pulse(0 {vdd} 0.5n 50p 50p {period / 2 - 50p} {period})
Rref ref ref_r 100
Xdrv ref_r 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4
Xrx ref_in line_in clk_ref vdd 0 ref_rx
Xdiv clk_ref 0 0 0 vdd vdd div_q sky130_fd_sc_hd__dfxtp_1

* LINE AND BIAS
Xbias vc vcn vcp vbn vbp vdd 0 vcdl_bias
Xline line_in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd 0 vcdl

* TAP BUFFERS
Xtap1 n1 tap1 vdd 0 tap_buf
Xtap2 n2 tap2 vdd 0 tap_buf
Xtap3 n3 tap3 vdd 0 tap_buf
Xtap4 n4 tap4 vdd 0 tap_buf
Xtap5 n5 tap5 vdd 0 tap_buf
Xtap6 n6 tap6 vdd 0 tap_buf
Xtap7 n7 tap7 vdd 0 tap_buf
Xtap8 n8 tap8 vdd 0 tap_buf
Cspine1 tap1 0 50f
Cspine2 tap2 0 50f
Cspine3 tap3 0 50f
Cspine4 tap4 0 50f
Cspine5 tap5 0 50f
Cspine6 tap6 0 50f
Cspine7 tap7 0 50f
Cspine8 tap8 0 50f

* DETECTOR BUFFERS
* n0 has no tap, so a second pd_buf stands in for its tap_buf load, as in the top.
Xpd0 n0 ref_pd vdd 0 pd_buf
Xpdt0 n0 pdt0 vdd 0 pd_buf
Xpd1 n1 pd1 vdd 0 pd_buf
Xpd2 n2 pd2 vdd 0 pd_buf
Xpd3 n3 pd3 vdd 0 pd_buf
Xpd4 n4 pd4 vdd 0 pd_buf
Xpd5 n5 pd5 vdd 0 pd_buf
Xpd6 n6 pd6 vdd 0 pd_buf
Xpd7 n7 pd7 vdd 0 pd_buf
Xpd8 n8 fb_pd vdd 0 pd_buf
Xpfd_ref ref_pd 0 0 vdd vdd ref_pd_b sky130_fd_sc_hd__inv_2
Xpfd_fb fb_pd 0 0 vdd vdd fb_pd_b sky130_fd_sc_hd__inv_2

* KICKS
* Each kick is a triangle of current into one node, set by the measurement.
* NO KICKS

.options klu
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save tap8
run
wrdata kick.txt v(tap8)
.endc
.end
