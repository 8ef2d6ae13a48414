.subckt cell in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58
XR1 out vdd vss sky130_fd_pr__res_high_po w=1 l=10
.ends cell

.subckt line in out vdd vss
Xa in mid vdd vss cell
Xb mid out vdd vss cell
Xg in vss vss vdd vdd gate sky130_fd_sc_hd__inv_1
.ends line

.subckt filter vc vss
XC1 vc vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XM1 vc vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=2
.ends filter

.subckt amp in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=2
+ ad=2.9 as=2.9
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends amp

.subckt top in out vc vdd vss
Xline in n vdd vss line
Xf vc vss filter
Xa1 n out vdd vss amp
Xa2 n out vdd vss amp
.ends top
