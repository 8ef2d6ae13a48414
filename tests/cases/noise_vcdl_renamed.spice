.subckt vcdl in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd vss
X0 a_120_40# n3 a_130_44# vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends
