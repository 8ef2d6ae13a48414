.subckt vcdl_bias vc vcn vcp vbn vbp vdd vss

* Both currents are set by a voltage across res_high_po, the controlled one by vc and
* the fixed one by vdd/2, so neither follows a threshold voltage.

* AMPLIFIER BIAS
XRB vdd nb vss sky130_fd_pr__res_xhigh_po w=0.69 l=36 $ about 100 kOhm, 10 uA; the tails need no accuracy
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the tails have little saturation voltage
XMBM pb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into the PMOS tail diode
XMBP pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the PMOS tail
cw_nb nb vss 1f $ wire estimate
cw_pb pb vss 1f $ wire estimate

* CONTROLLED CURRENT
* The amplifier drives the starving gates directly, so their 1 pF is its dominant pole.
* Its tails carry 20 uA so that the pole stays near 3 ns at tt and 4 ns at ss. At 5 uA it was
* 7 to 10 ns, and a search trial then fell through the inner low trip before settling above it.
* Two input pairs cover vc from 0.5 to 1.3 V at 1.71 V: the PMOS pair the bottom, the NMOS pair the top.
XMR vx vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the cell's starving PMOS, 1/7.5
XRC vx vss vss sky130_fd_pr__res_high_po w=0.69 l=65.7 $ about 31.3 kOhm, 42 uA at vc = 1.3 V, so the fastest band keeps its fast end with XMFO's current taken out
XMTN tn nb vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, at the density of XMB, so its voltage is as at 5 uA
XMN1 la vx tn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion keeps the pair saturated under vcp at the top
XMN2 vcp vc tn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMN1
XML1 la la vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XML2 vcp la vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XML1
XMTP tp pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA tail
XMP1 lb vx tp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the bottom of the range
XMP2 lc vc tp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMP1
XML3 lb lb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XML4 vcp lb vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XML3
* XMP2 reaches vcp through two mirrors. Wired straight to vcp it would clamp vcp near its
* own source, under the 1.5 V that a low vc needs at ff, 125 C.
XML5 lc lc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the XMP2 current
XML6 ld lc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XML5
XML7 ld ld vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XML1
XML8 vcp ld vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XML7
XMRC vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the replica current
XMRN vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, 1/7.5 of the cell's starving NMOS
cw_vx vx vss 2f $ wire estimate
cw_tn tn vss 1f $ wire estimate
cw_tp tp vss 1f $ wire estimate
cw_la la vss 1f $ wire estimate
cw_lb lb vss 1f $ wire estimate
cw_lc lc vss 1f $ wire estimate
cw_ld ld vss 1f $ wire estimate
cw_vcp vcp vss 2f $ wire estimate
cw_vcn vcn vss 2f $ wire estimate

* FIXED CURRENT
XRD1 vdd vfix vss sky130_fd_pr__res_xhigh_po w=0.69 l=40 $ divider, vfix = vdd/2
XRD2 vfix vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=40 $ equal half
XMF vf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the cell's fixed PMOS
XRF vf vss vss sky130_fd_pr__res_high_po w=0.69 l=254 $ about 3.9 times XRC, a ratio of like resistors, so XMFO's offset in vc is a fixed share of vdd
XMTF tf nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA tail
XMF1 lf vf tf vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, vfix is mid-rail
XMF2 vbp vfix tf vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMF1
XML9 lf lf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XML10 vbp lf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XML9
XMFC vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the fixed current
XMFN vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, unit of the cell's fixed NMOS
* XMFO takes one fixed replica current out of vx, so the starving current is that much
* less than vc/XRC and reaches zero near vc = 0.23 V. The cell's fixed devices give back
* less than the starving devices lose, so the cell current follows vc almost in proportion
* and each band spans more delay between the monitor's inner trips.
XMFO vx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one fixed replica current, as XMF
cw_vfix vfix vss 1f $ wire estimate
cw_vf vf vss 2f $ wire estimate
cw_tf tf vss 1f $ wire estimate
cw_lf lf vss 1f $ wire estimate
cw_vbp vbp vss 2f $ wire estimate
cw_vbn vbn vss 2f $ wire estimate
.ends vcdl_bias
