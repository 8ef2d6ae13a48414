.subckt pd_buf in out vdd vss

* STAGES
* The two stages copy the input stages of tap_buf, so a line node sees the same load from either buffer.
XMN1 mid1 in vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as tap_buf input
XMP1 mid1 in vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as tap_buf input
XMN2 out mid1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as tap_buf, drives a TSPC clock and wire
XMP2 out mid1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as tap_buf stage 2

* WIRING
cw_mid1 mid1 vss 0.5f $ wire estimate

.ends pd_buf
