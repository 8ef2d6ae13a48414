kotlane fit: line bias response to a vc step, line idle

.include spice/vcdl.spice

* SUPPLY AND STEP
* vc steps from vstart by vstep at 2 ns. The reference is held low, so the starving gates
* load the bias as they do between edges.
.param vstart=0
.param vstep=0
Vsup vdd 0 {vdd}
Vvc vc 0 pwl(0 {vstart} 2n {vstart} 2.02n {vstart + vstep})
Vband0 band0 0 0
Vband1 band1 0 0

* REFERENCE PATH
Vref ref 0 0
Rref ref ref_r 100
Xdrv ref_r 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4
Xrx ref_in line_in clk_ref vdd 0 ref_rx
Xdiv clk_ref 0 0 0 vdd vdd div_q sky130_fd_sc_hd__dfxtp_1

* LINE AND BIAS
Xbias vc vcn vcp vbn vbp vdd 0 vcdl_bias
Xline line_in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd 0 vcdl

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save vc vcn vcp
tran 50p 62n 0 50p
wrdata bias.txt v(vc) v(vcn) v(vcp)
.endc
.end
