kotlane noise: pump current noise into a held vc, dummy node noise and switched node capacitance

* SUPPLY AND VC
* vc is held at the lock point through a sense source, whose current is the pump's.
.param vlock=0
Vsup vdd 0 {vdd}
Vvc vc_hold 0 {vlock}
Vsense vc vc_hold 0
Vup up 0 {vdd}
Vdn dn 0 {vdd}

* PUMP, BUFFER, MONITOR AND BIAS
Xcp up dn vc vdum ibias_cp vdd 0 cp
Xugb vc vdum ibias_ugb vdd 0 ugb
Xmon vc vc_low vc_high vc_in_low vc_in_high ibias_mon vdd 0 vc_mon
Xcgm ibias_cp ibias_ugb ibias_mon vdd 0 cgm_bias
Cw_vdum vdum 0 3f

* OUTPUTS
Hsense current 0 Vsense 1
Iacp 0 xcp.xp dc 0 ac 0
Iacn 0 xcp.xn dc 0 ac 0
Vinput input 0 dc 0 ac 1
Rinput input 0 1k

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
set numdgt=10

* BOTH SWITCHES ON
* As during the detector's reset pulse: both currents reach vc.
noise v(current) vinput dec 10 1k 10g 1
setplot noise1
wrdata pump_on.txt all

* SWITCHED NODES
* The capacitance of xp and xn, whose voltage moves by the difference of vdum and vc as
* each switch turns. With the switches on, each node sees vc through a conductance alone.
alter @iacp[acmag] = 1
ac lin 1 1meg 1meg
let cap_xp = imag(1 / v(xcp.xp)) / (2 * pi * 1e6)
echo "cap_xp_f = $&cap_xp"
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 1meg 1meg
let cap_xn = imag(1 / v(xcp.xn)) / (2 * pi * 1e6)
echo "cap_xn_f = $&cap_xn"
alter @iacn[acmag] = 0

* BOTH SWITCHES OFF
* Both currents flow into the dummy node, which the buffer holds near vc.
alter vup dc = 0
alter vdn dc = 0
noise v(vdum) vinput dec 10 1k 10g 1
setplot noise3
wrdata pump_dummy.txt all
.endc
.end
