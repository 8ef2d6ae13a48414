.subckt lf vc park_b vdd vss

* LOOP CAPACITOR
XCl vc vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1.0 pF at 2 fF/um2 with the kit edge growth
cw_vc vc vss 2f $ wire estimate

* PARK SWITCH
XMpark vc park_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reaches 1.7 V at 1.71 V supply in about 20 ns, long for low leakage

.ends lf
