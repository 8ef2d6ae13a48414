.subckt vcdl_bias vc vcn vcp vbn vbp vdd vss

* CONTROLLED REPLICA
XMV vcp vc sv vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt and wide: low Vgs, so the current is about linear from vc = 0.6 V
XRV sv vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=8.0 $ degeneration, current about linear in vc
XMCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, unit of the cell PMOS, lvt for headroom
XMCM vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the diode
XMCN vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, unit of the cell NMOS

* FIXED REPLICA
XRD1 vdd vfix vss sky130_fd_pr__res_xhigh_po w=0.69 l=40 $ divider, vfix = vdd/2 at 7 uA
XRD2 vfix vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=40 $ equal half of the divider
XMF vbp vfix sf vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of MV at vfix
XRF sf vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=8.0 $ copy of XRV
XMFP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, unit of the cell PMOS, lvt for headroom
XMFM vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the diode
XMFN vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, unit of the cell NMOS

* WIRING
cw_vcn vcn vss 1f $ wire estimate
cw_vcp vcp vss 1f $ wire estimate
cw_vbn vbn vss 1f $ wire estimate
cw_vbp vbp vss 1f $ wire estimate
cw_sv sv vss 1f $ wire estimate
cw_sf sf vss 1f $ wire estimate
cw_vfix vfix vss 1f $ wire estimate
.ends vcdl_bias
