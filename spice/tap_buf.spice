.subckt tap_buf in out vdd vss

* INPUT STAGES
* Stages 1 and 2 are the devices of pd_buf, so a line node sees the same load from either buffer.
* The input NMOS sets the delay mismatch on the slow line edge, so it is 2x Lmin.
XMN1 mid1 in vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 2x Lmin: delay mismatch, input about 3 fF
XMP1 mid1 in vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ trip point near vdd/2: equal rise and fall delay
XMN2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 2.5
XMP2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5x NMOS: equal edges

* SPINE DRIVER
XMN3 mid3 mid2 vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fanout 2.5
XMP3 mid3 mid2 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.8x NMOS: equal edges
XMN4 out mid3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF spine, 70 ps fall
XMP4 out mid3 vdd vdd sky130_fd_pr__pfet_01v8 W=9.5 L=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ 3.2x NMOS: 50 fF spine, 70 ps rise

* WIRING
cw_mid1 mid1 vss 0.5f $ wire estimate
cw_mid2 mid2 vss 1f $ wire estimate
cw_mid3 mid3 vss 1f $ wire estimate

.ends tap_buf
