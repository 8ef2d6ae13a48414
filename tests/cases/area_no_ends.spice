.subckt cell in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
