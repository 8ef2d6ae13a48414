kotlane tap spacing at 600 MHz at fixed control voltages, one mismatch sample

.include spice/vcdl.spice

.param tref={1/600e6}
.param band0=0
.param band1=0
.param resume=0
.csparam resume={resume}

* SUPPLIES AND CONTROL
Vdd vdd 0 {vdd}
Vvc vc 0 0.9
Vband0 band0 0 {band0*vdd}
Vband1 band1 0 {band1*vdd}

* BIAS
Xbias vc vcn vcp vbn vbp vdd 0 vcdl_bias

* REFERENCE PATH
* A measure run starts at a reference edge, so its pulse has no lead.
Vref ref 0 pulse(0 {vdd} {2e-10*(1 - resume)} 50p 50p {tref/2 - 50p} {tref})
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
save n0 n8 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8

* RUNS
* The bias amplifiers take seven to nine cycles to settle, longest on the extracted
* line at ss, and only two edges after that are measured. A settling run (resume = 0)
* therefore takes 50 steps a period and ends exactly at the rising edge of reference
* cycle 8, where wrnodev writes every node voltage. A measure run (resume = 1) starts
* from those voltages through .ic and takes 200 steps a period (25 a cell delay) for
* 2.75 periods, just past the tap1 edge that closes the wrap of edge 9. The script sets
* the control voltages and adds the .ic file.
let tref = 1/600e6
if resume
  let tstep = tref/200
  let tstop = 2.75*tref
else
  let tstep = tref/50
  let tstop = 8*tref + 0.2n
end
foreach control 0.9
  alter vvc dc = $control
  tran $&tstep $&tstop 0 $&tstep
  if resume
    wrdata spacing_{$control}.txt v(n0) v(n8) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
  else
    wrnodev state_{$control}.ic
  end
  destroy all
end
.endc
.end
