.subckt ugb inp out ibias vdd vss

* BIAS
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference, long for matching
XMbm pb ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 5 uA for the PMOS tail
XMbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for the 5 uA PMOS tail
cw_ibias ibias vss 1f $ wire estimate
cw_pb pb vss 1f $ wire estimate

* NMOS PAIR
XMtn tn ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
XMn1 la out tn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold reaches down to 0.5 V, long for offset
XMn2 a inp tn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Mn1
XMl1 la la vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold leaves the NMOS pair in saturation at 1.3 V
XMl2 a la vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Ml1
cw_tn tn vss 1f $ wire estimate
cw_la la vss 1f $ wire estimate

* PMOS PAIR
XMtp tp pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA tail
XMp1 lb out tp vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ carries the low end of the range
XMp2 a inp tp vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches Mp1
XMl3 lb lb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMl4 a lb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Ml3
cw_tp tp vss 1f $ wire estimate
cw_lb lb vss 1f $ wire estimate
cw_a a vss 1f $ wire estimate

* OUTPUT STAGE
XMo out a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9 L=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ nine times the W/L of Ml2 for 20 uA, short to keep node a light
XMos out ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA class A sink
XCc a out sky130_fd_pr__cap_mim_m3_1 W=18 L=18 $ about 0.65 pF, 12 to 17 MHz with 48 degrees or more against the 0.3 pF on vdum

.ends ugb
