.subckt cell in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 W=2u L=0.5
.ends cell
