.subckt cp up dn vc vdum ibias vdd vss

* BIAS MIRRORS
XMbn ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching and output resistance
XMbm pb ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy for the PMOS side
XMbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 8 keeps Vsd,sat near 0.2 V
cw_ibias ibias vss 2f $ wire estimate
cw_pb pb vss 2f $ wire estimate

* CURRENT SOURCES
XMn xn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units give 40 uA; near lock the detector and pump give 1.2 times that, and five units put the 300 MHz bandwidth over 20 MHz at tt
XMp xp pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units give 40 uA
cw_xn xn vss 2f $ wire estimate
cw_xp xp vss 2f $ wire estimate

* STEERING SWITCHES
* The PMOS pair sits in its own well tied to xp. Note that its drain junctions turn on if vc rises far above xp during park.
XMup vc gate_up xp xp sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no body effect, so 1.3 V vc still leaves headroom
XMupd vdum gate_up_dummy xp xp sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the vc side
XMdn vc gate_dn xn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drop under 0.1 V keeps the sink saturated at 0.5 V
XMdnd vdum gate_dn_dummy xn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the vc side

* UP PHASE SPLIT
XMiup up_inv up vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise holds the dummy off longer
XMiun up_inv up vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on the up input
XMtun up vdd up_pass vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate stands in for an inverter delay
XMtup up vss up_pass vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the NMOS half
cw_up_inv up_inv vss 1f $ wire estimate
cw_up_pass up_pass vss 1f $ wire estimate

* UP SWITCH DRIVERS
* The PMOS side loses charge while xp settles after each transfer, so these drivers turn Mup on early and
* hand the current back to the dummy late. The skew is made of ordinary device strengths and tracks the corners.
XMdup1 gate_up up_pass vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ moderate turn-off
XMdun1 gate_up up_pass vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast turn-on of Mup
XMdup2 gate_up_dummy up_inv vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same rise as the vc side
XMdun2 gate_up_dummy up_inv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall delays the dummy
cw_gate_up gate_up vss 1f $ wire estimate
cw_gate_up_dummy gate_up_dummy vss 1f $ wire estimate

* DOWN PHASE SPLIT
XMidp dn_inv dn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XMidn dn_inv dn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width
XMtdn dn vdd dn_pass vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the up pass gate
XMtdp dn vss dn_pass vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the up pass gate
cw_dn_inv dn_inv vss 1f $ wire estimate
cw_dn_pass dn_pass vss 1f $ wire estimate

* DOWN SWITCH DRIVERS
* Rising edges are fast and falling edges slow, so the NMOS gates cross high and xn stays up between transfers.
XMddp1 gate_dn dn_inv vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a little slower than the dummy, trims the up and dn charge to match
XMddn1 gate_dn dn_inv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
XMddp2 gate_dn_dummy dn_pass vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast turn-on of the dummy
XMddn2 gate_dn_dummy dn_pass vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
cw_gate_dn gate_dn vss 1f $ wire estimate
cw_gate_dn_dummy gate_dn_dummy vss 1f $ wire estimate

* DUMMY NODE RESERVOIR
XCdum vdum vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ about 0.3 pF holds vdum through a one-sided pulse
cw_vdum vdum vss 2f $ wire estimate

.ends cp
