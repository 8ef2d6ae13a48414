* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__inv_1

* vc_mon
.subckt vc_mon vc vc_low vc_high vc_in_low
+ vc_in_high ibias vdd vss
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vc_mon
