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

* WIRING
* The bias and band lines run the length of the line.
cw_vcn vcn vss 10f $ wire estimate
cw_vcp vcp vss 10f $ wire estimate
cw_vbn vbn vss 10f $ wire estimate
cw_vbp vbp vss 10f $ wire estimate
cw_bt1 bt1 vss 8f $ wire estimate
cw_bt2 bt2 vss 8f $ wire estimate
cw_bt3 bt3 vss 8f $ wire estimate
cw_n0 n0 vss 2f $ wire estimate
cw_n1 n1 vss 2f $ wire estimate
cw_n2 n2 vss 2f $ wire estimate
cw_n3 n3 vss 2f $ wire estimate
cw_n4 n4 vss 2f $ wire estimate
cw_n5 n5 vss 2f $ wire estimate
cw_n6 n6 vss 2f $ wire estimate
cw_n7 n7 vss 2f $ wire estimate
cw_n8 n8 vss 2f $ wire estimate
cw_n9 n9 vss 1f $ wire estimate
.ends vcdl
