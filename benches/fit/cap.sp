kotlane fit: capacitance of the vc node at the corner

* SUPPLY AND PARK
* The park switch is held open and the pump's switches off, as between two detector
* events in a lock.
.param vhold=0
Vsup vdd 0 {vdd}
Rpk vdd gpk 100
Xbpk gpk 0 0 vdd vdd park_b sky130_fd_sc_hd__clkbuf_4
Rup 0 gup 100
Rdn 0 gdn 100
Xbup gup 0 0 vdd vdd up sky130_fd_sc_hd__clkbuf_4
Xbdn gdn 0 0 vdd vdd dn sky130_fd_sc_hd__clkbuf_4

* VC NODE
* Every block on vc as in the top: filter, pump and its buffer, monitor, line bias and wire.
Vvc vc 0 dc {vhold} ac 1
Xlf vc park_b vdd 0 lf
Xcp up dn vc vdum ibias_cp vdd 0 cp
Xugb vc vdum ibias_ugb vdd 0 ugb
Xmon vc vc_low vc_high vc_in_low vc_in_high ibias_mon vdd 0 vc_mon
Xcgm ibias_cp ibias_ugb ibias_mon vdd 0 cgm_bias
Xlbias vc vcn vcp vbn vbp vdd 0 vcdl_bias
Cw_vc vc 0 8f
Cw_vdum vdum 0 3f

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap = abs(imag(i(vvc))) / (2 * pi * 1e6)
echo "cap_f = $&cap"
.endc
.end
