kotlane tap spacing at 600 MHz near D = T, one mismatch sample

.include spice/vcdl.spice

.param tref={1/600e6}
.param band0=0
.param band1=0
.param vcfirst=0
.param slope=0
.csparam vcfirst={vcfirst}
.csparam slope={slope}
.csparam vhalf={vdd/2}

* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vvc vc 0 {vcfirst}
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}

* BIAS
Xbias vc vcn vcp vbn vbp vdd 0 vcdl_bias

* REFERENCE PATH
Vref ref 0 pulse(0 {vdd} 0.2n 50p 50p {tref/2 - 50p} {tref})
Rref ref ref_r 100
Xdrv ref_r 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4
Xrx ref_in line_in clk_ref vdd 0 ref_rx
Xdiv clk_ref 0 0 0 vdd vdd div_q sky130_fd_sc_hd__dfxtp_1

* LINE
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
* The line carries the load of the analog top: two pd_buf on n0, a dummy on n1 to n7
* and the feedback buffer on n8. Kit inverters stand in for the detector clock inputs.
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

* KLU gives the same edges as the default solver in about four fifths of the time.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vc n0 n8 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8

* Each new tran makes a new plot, so the values that the points share are kept in
* shell variables.
set vc_a = $&vcfirst
set slope = $&slope
set vhalf = $&vhalf

* STEP CONTROL
* Every point starts from the operating point, settles to reference edge 8 and is
* measured at edge 9, with reference edges at 0.2 ns + k T. With nostepsizelimit set
* the maximum step is a fiftieth of the run and the local error alone sets the step
* (about 65 a period). ngspice reads the flag again on resume, so from half a period
* before edge 8 the run takes 200 steps a period (25 a cell delay). Coarse edges are up
* to 10 ps off and are never measured.
* The coarse part also runs at a relative tolerance of 0.005, which the option command
* sets at once and the fine part puts back to the default 0.001. On six samples of the
* CI run at ss and ss_cold it moved the figure by 0.008 points or less and took a fifth
* off the run. The fine part starts half a period early, because at edge 8 the coarse
* part's error still showed as 1.7 ps between edges 8 and 9.
let tref = 1/600e6
let tstep = tref/200
let fine = 7.5*tref + 0.2n
let tstop = 10.6*tref + 0.2n

* POINT A AT THE TABLE VC
set nostepsizelimit
option reltol=0.005
stop when time > $&fine
tran $&tstep $&tstop
delete all
unset nostepsizelimit
option reltol=0.001
resume
meas tran in_a when v(n0)=$vhalf rise=10
meas tran out_a when v(n8)=$vhalf rise=10
let miss = out_a - in_a - tref
set miss_a = $&miss
wrdata spacing_a.txt v(vc) v(n0) v(n8) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)

* POINT B AT THE FIRST-ORDER VC FOR D = T
let vc = ($vc_a) - ($miss_a)/($slope)
set vc_b = $&vc
alter vvc dc = $vc_b
set nostepsizelimit
option reltol=0.005
stop when time > $&fine
tran $&tstep $&tstop
delete all
unset nostepsizelimit
option reltol=0.001
resume
meas tran in_b when v(n0)=$vhalf rise=10
meas tran out_b when v(n8)=$vhalf rise=10
let miss = out_b - in_b - tref
set miss_b = $&miss
wrdata spacing_b.txt v(vc) v(n0) v(n8) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)

* POINT C WHEN B MISSES BY MORE THAN 1 %
* The secant through A and B sets vc.
let far = abs(($miss_b)) gt 0.01*tref
if far
  let vc = ($vc_b) - ($miss_b)*(($vc_b) - ($vc_a))/(($miss_b) - ($miss_a))
  set vc_c = $&vc
  alter vvc dc = $vc_c
set nostepsizelimit
option reltol=0.005
stop when time > $&fine
tran $&tstep $&tstop
delete all
unset nostepsizelimit
option reltol=0.001
resume
meas tran in_c when v(n0)=$vhalf rise=10
meas tran out_c when v(n8)=$vhalf rise=10
let miss = out_c - in_c - tref
set miss_c = $&miss
wrdata spacing_c.txt v(vc) v(n0) v(n8) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
end
.endc
.end
