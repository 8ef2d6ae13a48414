.subckt vcdl_cell in out vcn vcp vbn vbp bt1 bt2 bt3 vdd vss

* STAGE 1
XMP1 mid in sp1 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch, 2x wn for equal edges
XMN1 mid in sn1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, 1.5 um: small series drop at the fast end
XMPC1 sp1 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=15 L=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ starving, lvt for bias headroom, 0.35 is its Lmin
XMPF1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13 L=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ fixed current, matches the starving PMOS
XMNC1 sn1 vcn vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ starving, 2x Lmin for flicker and matching
XMNF1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 W=6.5 L=0.3 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ fixed current, 2x Lmin

* STAGE 2
XMP2 out mid sp2 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch, 2x wn for equal edges
XMN2 out mid sn2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch, 1.5 um: small series drop at the fast end
XMPC2 sp2 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=15 L=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ starving, lvt for bias headroom, 0.35 is its Lmin
XMPF2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13 L=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ fixed current, matches the starving PMOS
XMNC2 sn2 vcn vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ starving, 2x Lmin for flicker and matching
XMNF2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 W=6.5 L=0.3 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ fixed current, 2x Lmin

* MIM loads stay linear over the partial swing behind the NMOS switch, so the
* band ratio does not depend on how far the switched node charges.
* BAND LOADS ON MID
XMS11 mid bt1 ld11 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch, Ron*C under a tenth of the stage delay
XC11 ld11 vss sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18 $ band 1 step
XMS12 mid bt2 ld12 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch, Ron*C under a tenth of the stage delay
XC12 ld12 vss sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 $ band 2 step
XMS13 mid bt3 ld13 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch, Ron*C under a tenth of the stage delay
XC13 ld13 vss sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27 $ band 3 step

* BAND LOADS ON OUT
XMS21 out bt1 ld21 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch, Ron*C under a tenth of the stage delay
XC21 ld21 vss sky130_fd_pr__cap_mim_m3_1 w=1.53 l=1.53 $ band 1 step
XMS22 out bt2 ld22 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch, Ron*C under a tenth of the stage delay
XC22 ld22 vss sky130_fd_pr__cap_mim_m3_1 w=2.16 l=2.16 $ band 2 step
XMS23 out bt3 ld23 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch, Ron*C under a tenth of the stage delay
XC23 ld23 vss sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93 $ band 3 step

.ends vcdl_cell
