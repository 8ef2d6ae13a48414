* vcdl, extracted by Magic
.subckt vcdl in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd vss
X0 xc4_mid n3 xc4_sp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X1 xd0_mid in xd0_sp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X2 xc5_mid n4 xc5_sp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X3 xc14_mid n3 xc14_sp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends
