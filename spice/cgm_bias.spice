.subckt cgm_bias ibias_cp ibias_ugb ibias_mon vdd vss

* BETA MULTIPLIER
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for matching and flicker
XM2 vp vn ns vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units: K = 4
* Diffusion rather than high_po poly, because its +1420 ppm/K offsets more than half of the
* current's rise with temperature and its sheet corners are 10 % away instead of 14 %.
XR1 ns vss vss sky130_fd_pr__res_generic_nd W=1 L=149 $ about 18 kOhm sets 5 uA
cw_vn vn vss 1f $ wire estimate
cw_ns ns vss 1f $ wire estimate
XP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit: 0.24 V of saturation voltage at 5 uA
XP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, diode on the resistor side
cw_vp vp vss 3f $ wire estimate
XC1 vp vdd sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ about 0.4 pF: vp follows vdd above about 15 MHz, so fast supply noise barely reaches the outputs

* OUTPUTS
* Two units each at 5 uA. L = 2 keeps the error under 1 % for a consumer diode anywhere from 0.5 to 0.9 V.
XP3 ibias_cp vp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units: 10 uA
XP4 ibias_ugb vp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units: 10 uA
XP5 ibias_mon vp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units: 10 uA

* START-UP
* With no core current, start is high and XS3 pulls vp down, so XP1 feeds vn. Once running,
* XS2 copies the core current and holds start near vss, leaving only the XS1 trickle.
XS1 start vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, about 0.8 uA. A longer device fails the model's parameter check at ss
XS2 start vn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy: sinks 5 uA against the trickle
XS3 vp start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width still discharges XC1 in tens of ns
cw_start start vss 0.5f $ wire estimate

.ends cgm_bias
