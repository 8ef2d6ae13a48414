kotlane transistor loop, started in lock

.include spice/vcdl.spice
.include spice/kotlane.spice

.param fref=0
.param tref={1/fref}
.param vpreset=0
.param band0=0
.param band1=0
.param trelease=0
.param ncycles=0
.param tsupply=0
.param tramp=0
.param vstep=0

* SUPPLIES
* The IP has its own supply so that power excludes the bench drivers. The logic's stand-in
* buffers and loads take the same steps on a supply of their own, and only the reference's
* driver stays on the bench supply. Without a step the ramp lies after the end of the run.
vdd vdd 0 pwl(0 {vdd} {tsupply} {vdd} {tsupply + tramp} {vstep})
vlogic vlogic 0 pwl(0 {vdd} {tsupply} {vdd} {tsupply + tramp} {vstep})
vbench vbench 0 {vdd}

* REFERENCE
* The script writes the reference's edges, with the phase step, as one PWL.
vref ref_src 0 pwl(REFERENCE_EDGES)
rref ref_src ref_drv 100
xrefbuf ref_drv 0 0 vbench vbench ref_in sky130_fd_sc_hd__clkbuf_4

* CONTROL PINS
* The loop starts in lock, so the logic's pins are held at their locked levels and drive
* the top through kit buffers. pd_en_a rises between two reference edges, and the
* sampler in the top retimes it. The script holds it low for the first cycles, while the
* line bias settles from its DC state with vc held on the loop capacitor.
vb0 b0_src 0 {band0*vdd}
vb1 b1_src 0 {band1*vdd}
vpk pk_src 0 0
ven en_src 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
xbuf_b0 b0_src 0 0 vlogic vlogic band0 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_src 0 0 vlogic vlogic band1 sky130_fd_sc_hd__buf_2
xbuf_pk pk_src 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2
xbuf_en en_src 0 0 vlogic vlogic pd_en_a sky130_fd_sc_hd__buf_2

* DUT
xdut ref_in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_ctl band0 band1 park pd_en_a
+ early late order_ok vc_low vc_high vc_in_low vc_in_high vdd 0 kotlane

* LOADS
* 50 fF of clock spine on each tap, logic inputs on the status outputs
ctap1 tap1 0 50f
ctap2 tap2 0 50f
ctap3 tap3 0 50f
ctap4 tap4 0 50f
ctap5 tap5 0 50f
ctap6 tap6 0 50f
ctap7 tap7 0 50f
ctap8 tap8 0 50f
xld_clk clk_ctl 0 0 vlogic vlogic ld_clk sky130_fd_sc_hd__clkbuf_4
xld_early early 0 0 vlogic vlogic ld_early sky130_fd_sc_hd__inv_1
xld_late late 0 0 vlogic vlogic ld_late sky130_fd_sc_hd__inv_1
xld_order order_ok 0 0 vlogic vlogic ld_order sky130_fd_sc_hd__inv_1
xld_low vc_low 0 0 vlogic vlogic ld_low sky130_fd_sc_hd__inv_1
xld_high vc_high 0 0 vlogic vlogic ld_high sky130_fd_sc_hd__inv_1
xld_in_low vc_in_low 0 0 vlogic vlogic ld_in_low sky130_fd_sc_hd__inv_1
xld_in_high vc_in_high 0 0 vlogic vlogic ld_in_high sky130_fd_sc_hd__inv_1

* PRESET
.ic v(xdut.vc)={vpreset}

.save v(xdut.n0) v(xdut.n8) v(xdut.vc) v(xdut.up) v(xdut.dn) v(xdut.pd_en) v(vc_low) v(vc_high) v(band0) v(band1) v(park) v(order_ok)
+ v(early) v(late)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) i(vdd)

* KLU gives the same edges as the default solver in about four fifths of the time.
.options klu

* 100 steps a cycle. The step noise of the edge times, about 1 ps, adds to the ripple figure.
.tran {tref/100} {ncycles*tref} 0 {tref/100}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(xdut.n0) v(xdut.n8) v(xdut.vc) v(xdut.up) v(xdut.dn) v(xdut.pd_en) v(vc_low) v(vc_high) v(band0) v(band1) v(park) v(order_ok) v(early) v(late) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) i(vdd)
.endc
.end
