kotlane fit: pump charge per cycle against phase error, vc held at the lock point

* SUPPLY AND CONTROL VOLTAGE
* vc is held, so the line bias and the monitor on it are left out.
.param vlock=0
.param tper=0
.param tstart=0
.param rise=0
.param fall=0
.param tmax=0
.param tstop=0
Vsup vdd 0 {vdd}
Vhold vc 0 {vlock}

* LINE NODES
* n0 and n8 are driven through 100 Ohm with the edges of the running line, and the fit
* writes the n8 edges with each cycle's phase error. The next cell and the tap buffers are
* left out, as the source sets the edge.
Vr sr 0 pulse(0 {vdd} {tstart} {rise} {fall} {tper/2 - rise} {tper})
Vf sf 0 pwl(FEEDBACK_EDGES)
Rr sr n0 100
Rf sf n8 100

* DETECTOR INPUTS
* Each detector clock carries the three clock buffers of the sampler, as in the top. The
* sampler's enable flop is replaced by a buffer held high.
Xpd0 n0 ref_pd vdd 0 pd_buf
Xpd8 n8 fb_pd vdd 0 pd_buf
Xsr1 ref_pd 0 0 vdd vdd sr1 sky130_fd_sc_hd__clkbuf_1
Xsr2 ref_pd 0 0 vdd vdd sr2 sky130_fd_sc_hd__clkbuf_1
Xsr3 ref_pd 0 0 vdd vdd sr3 sky130_fd_sc_hd__clkbuf_1
Xsf1 fb_pd 0 0 vdd vdd sf1 sky130_fd_sc_hd__clkbuf_1
Xsf2 fb_pd 0 0 vdd vdd sf2 sky130_fd_sc_hd__clkbuf_1
Xsf3 fb_pd 0 0 vdd vdd sf3 sky130_fd_sc_hd__clkbuf_1
Ven en_src 0 {vdd}
Xben en_src 0 0 vdd vdd pd_en sky130_fd_sc_hd__buf_2

* DETECTOR, PUMP AND FILTER
Xpfd ref_pd fb_pd pd_en up dn vdd 0 pfd
Xcp up dn vc vdum ibias_cp vdd 0 cp
Xugb vc vdum ibias_ugb vdd 0 ugb
Xparkinv 0 0 0 vdd vdd park_b sky130_fd_sc_hd__inv_1
Xlf vc park_b vdd 0 lf
Xcgm ibias_cp ibias_ugb ibias_mon vdd 0 cgm_bias
XDmon ibias_mon ibias_mon 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_ref_pd ref_pd 0 3f
Cw_fb_pd fb_pd 0 3f
Cw_up up 0 2f
Cw_dn dn 0 2f
Cw_vdum vdum 0 3f
Cw_park_b park_b 0 2f

.options klu
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
save n0 n8 i(vhold)
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata charge.txt v(n0) v(n8) i(vhold)
.endc
.end
