* vc_mon
.subckt vc_mon vc vc_low vc_high ibias vdd vss
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vc_mon
