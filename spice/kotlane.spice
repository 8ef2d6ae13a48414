* kotlane analog top
.subckt kotlane ref_in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_ctl band0 band1 park pd_en_a
+ early late order_ok vc_low vc_high vc_in_low vc_in_high vdd vss

* RECEIVER AND DIVIDER
xrx ref_in line_in clk_ref vdd vss ref_rx
xtie vss vss vdd vdd div_rst_b tie_lo sky130_fd_sc_hd__conb_1
xdiv clk_ref div_rst_b clk_ctl vdd vss ref_div

* DELAY LINE
xline line_in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd vss vcdl
xlbias vc vcn vcp vbn vbp vdd vss vcdl_bias

* TAP BUFFERS
xtap1 n1 tap1 vdd vss tap_buf
xtap2 n2 tap2 vdd vss tap_buf
xtap3 n3 tap3 vdd vss tap_buf
xtap4 n4 tap4 vdd vss tap_buf
xtap5 n5 tap5 vdd vss tap_buf
xtap6 n6 tap6 vdd vss tap_buf
xtap7 n7 tap7 vdd vss tap_buf
xtap8 n8 tap8 vdd vss tap_buf

* DETECTOR BUFFERS
* n0 has no tap, so a second pd_buf stands in for its tap_buf load (same input, a fifth of the
* power). n1 to n7 carry dummy pd_bufs in place of the detector input.
xpd0 n0 ref_pd vdd vss pd_buf
xpdt0 n0 dummy0 vdd vss pd_buf
xpd8 n8 fb_pd vdd vss pd_buf
xpdd1 n1 dummy1 vdd vss pd_buf
xpdd2 n2 dummy2 vdd vss pd_buf
xpdd3 n3 dummy3 vdd vss pd_buf
xpdd4 n4 dummy4 vdd vss pd_buf
xpdd5 n5 dummy5 vdd vss pd_buf
xpdd6 n6 dummy6 vdd vss pd_buf
xpdd7 n7 dummy7 vdd vss pd_buf

* DETECTOR, SAMPLER AND PUMP
xsamp ref_pd fb_pd tap2 tap5 pd_en_a pd_en early late order_ok vdd vss sampler
xpfd ref_pd fb_pd pd_en up dn vdd vss pfd
xcp up dn vc vdum ibias_cp vdd vss cp
xugb vc vdum ibias_ugb vdd vss ugb

* LOOP FILTER AND PARK
xparkinv park vss vss vdd vdd park_b sky130_fd_sc_hd__inv_1
xlf vc park_b vdd vss lf

* MONITOR AND BIAS
xmon vc vc_low vc_high vc_in_low vc_in_high ibias_mon vdd vss vc_mon
xcgm ibias_cp ibias_ugb ibias_mon vdd vss cgm_bias

* WIRING
cw_vc vc vss 8f        $ wire estimate, filter to pump, bias and monitor
cw_ref_pd ref_pd vss 3f $ wire estimate
cw_fb_pd fb_pd vss 3f  $ wire estimate
cw_up up vss 2f        $ wire estimate
cw_dn dn vss 2f        $ wire estimate
cw_vdum vdum vss 3f    $ wire estimate
cw_park_b park_b vss 2f $ wire estimate
.ends kotlane
