.subckt vcdl in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd vss
Xd0 in n0 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc4 n3 n4 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc5 n4 n5 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
.ends vcdl
