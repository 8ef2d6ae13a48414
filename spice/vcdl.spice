.subckt vcdl in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd vss

* BAND DECODER
* Band b switches in the first b load segments of every cell (thermometer code).
Xdec1 band0 band1 vss vss vdd vdd bt1 sky130_fd_sc_hd__or2_2
Xdec2 band1 vss vss vdd vdd bt2 sky130_fd_sc_hd__buf_2
Xdec3 band0 band1 vss vss vdd vdd bt3 sky130_fd_sc_hd__and2_2

* LINE
Xd0 in n0 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc1 n0 n1 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc2 n1 n2 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc3 n2 n3 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc4 n3 n4 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc5 n4 n5 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc6 n5 n6 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc7 n6 n7 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xc8 n7 n8 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell
Xd9 n8 n9 vcn vcp vbn vbp bt1 bt2 bt3 vdd vss vcdl_cell

.ends vcdl
