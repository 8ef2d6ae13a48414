.subckt vc_mon vc vc_low vc_high vc_in_low vc_in_high ibias vdd vss

* BIAS
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units take the 10 uA reference
XMbm pb ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 1 uA for the PMOS side
XMbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, headroom is ample here
cw_ibias ibias vss 2f $ wire estimate
cw_pb pb vss 1f $ wire estimate

* THRESHOLD DIVIDER
* From vss the taps are lref (1/3 of vdd, 0.60 V), ilref (7/18, 0.70 V), ihref (2/3, 1.20 V)
* and href (13/18, 1.30 V). An asserted flag shorts its own hysteresis segment, which moves
* its reference about 30 mV back into the window and the others a little, but only while vc
* is far from them. The inner flag on the same side is always asserted when vc reaches an
* outer reference, so lref and href are sized with that segment shorted and sit about 25 mV
* further out while vc is between the inner trips. A switched segment never floats a
* reference, and the switch's charge injection aids the decision.
XRd0 lref vss vss sky130_fd_pr__res_xhigh_po W=0.69 L=182.38 $ 575 kOhm, 1 uA in all. Wide for a ratio error near 0.3 % rms
XRd1 lsh lref vss sky130_fd_pr__res_xhigh_po W=0.69 L=26.06 $ 82 kOhm, low hysteresis
XRd2 ilref lsh vss sky130_fd_pr__res_xhigh_po W=0.69 L=13.46 $ 42 kOhm
XRd3 ilsh ilref vss sky130_fd_pr__res_xhigh_po W=0.69 L=23.45 $ 74 kOhm, inner low hysteresis
XRd4 ihsh ilsh vss sky130_fd_pr__res_xhigh_po W=0.69 L=107.88 $ 340 kOhm
XRd5 ihref ihsh vss sky130_fd_pr__res_xhigh_po W=0.69 L=27.17 $ 86 kOhm, inner high hysteresis
XRd6 hsh ihref vss sky130_fd_pr__res_xhigh_po W=0.69 L=8.49 $ 27 kOhm
XRd7 href hsh vss sky130_fd_pr__res_xhigh_po W=0.69 L=30.76 $ 97 kOhm, high hysteresis
XRd8 vdd href vss sky130_fd_pr__res_xhigh_po W=0.69 L=150.95 $ 476 kOhm
XSl lsh ls lref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few kOhm against 82 kOhm, 1 mV of error
XSil ilsh ils ilref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, because its resistance moves lref at the outer low trip
XSih ihsh ihs_b ihref vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, because its resistance moves href at the outer high trip
XSh hsh hs_b href vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low threshold: fully on with its source at 1.3 V
XCl lref vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF holds lref through switch and comparator kicks
XCil ilref vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, as lref
XCih ihref vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, as href
XCh href vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF holds href through switch and comparator kicks
cw_lref lref vss 1f $ wire estimate
cw_lsh lsh vss 1f $ wire estimate
cw_ilref ilref vss 1f $ wire estimate
cw_ilsh ilsh vss 1f $ wire estimate
cw_ihsh ihsh vss 1f $ wire estimate
cw_ihref ihref vss 1f $ wire estimate
cw_hsh hsh vss 1f $ wire estimate
cw_href href vss 1f $ wire estimate

* HIGH COMPARATOR
* NMOS pair for the 1.3 V input. Both drains sit on diodes, so they barely move and almost
* no charge kicks back onto vc. The output node alone swings, driven by the current difference.
* The twice-mirrored branch copies the vc side, which is idle while vc is inside the window.
* A small bleed on each diode keeps the idle side from drifting to the rail, which would add
* tens of ns of delay when the pair swaps.
XMht ht ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA tail
XMh1 ha vc ht vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 trades offset against load on the 1 pF filter
XMh2 hb href ht vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMh1
XMh3 ha ha vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: half the pair's gm/I, so its mismatch reaches the input halved
XMh4 hb hb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMh3
XMh5 ho hb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the reference side into the output
XMh6 hm ha vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the vc side, idle inside the window
XMh7 hm hm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for matching
XMh8 ho hm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMh7
XMhk1 ha ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.13 uA bleed
XMhk2 hb ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMhk1, so the trip point stays put
cw_ht ht vss 0.5f $ wire estimate
cw_ha ha vss 0.5f $ wire estimate
cw_hb hb vss 0.5f $ wire estimate
cw_hm hm vss 0.5f $ wire estimate
cw_ho ho vss 0.5f $ wire estimate

* LOW COMPARATOR
* Low-threshold PMOS pair in a well tied to the tail, for the 0.6 V input.
XMlt lt pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA tail
XMl1 la vc lt lt sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 trades offset against load on the 1 pF filter
XMl2 lb lref lt lt sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMl1
XMl3 la la vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long: half the pair's gm/I, so its mismatch reaches the input halved
XMl4 lb lb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMl3
XMl5 lm la vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copies the vc side, idle inside the window
XMl6 lm lm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMl7 lo lm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMl6
XMl8 lo lb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copies the reference side into the output
XMlk1 la pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.24 uA bleed
XMlk2 lb pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMlk1, so the trip point stays put
cw_lt lt vss 0.5f $ wire estimate
cw_la la vss 0.5f $ wire estimate
cw_lb lb vss 0.5f $ wire estimate
cw_lm lm vss 0.5f $ wire estimate
cw_lo lo vss 0.5f $ wire estimate

* INNER HIGH COMPARATOR
* Copy of the high comparator on ihref. The search samples the inner flags only at the end of
* its window, but both keep the full 1 uA tail because href and lref move only once the inner
* flag on their side has switched, and a fast vc ramp must not reach them first.
XMiht iht ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA tail
XMih1 iha vc iht vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMih2 ihb ihref iht vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMih3 iha iha vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMih4 ihb ihb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMih5 iho ihb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMih6 ihm iha vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMih7 ihm ihm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMih8 iho ihm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMihk1 iha ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMihk2 ihb ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_iht iht vss 0.5f $ wire estimate
cw_iha iha vss 0.5f $ wire estimate
cw_ihb ihb vss 0.5f $ wire estimate
cw_ihm ihm vss 0.5f $ wire estimate
cw_iho iho vss 0.5f $ wire estimate

* INNER LOW COMPARATOR
* Copy of the low comparator on ilref.
XMilt ilt pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA tail
XMil1 ila vc ilt ilt sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMil2 ilb ilref ilt ilt sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMil3 ila ila vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMil4 ilb ilb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMil5 ilm ila vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMil6 ilm ilm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMil7 ilo ilm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMil8 ilo ilb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMilk1 ila pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMilk2 ilb pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_ilt ilt vss 0.5f $ wire estimate
cw_ila ila vss 0.5f $ wire estimate
cw_ilb ilb vss 0.5f $ wire estimate
cw_ilm ilm vss 0.5f $ wire estimate
cw_ilo ilo vss 0.5f $ wire estimate

* OUTPUTS
Xih ho vss vss vdd vdd hs sky130_fd_sc_hd__inv_1
Xihb hs vss vss vdd vdd hs_b sky130_fd_sc_hd__inv_1
Xiho hs_b vss vss vdd vdd vc_high sky130_fd_sc_hd__inv_1
Xil lo vss vss vdd vdd ls_b sky130_fd_sc_hd__inv_1
Xilb ls_b vss vss vdd vdd ls sky130_fd_sc_hd__inv_1
Xilo ls_b vss vss vdd vdd vc_low sky130_fd_sc_hd__inv_1
Xiih iho vss vss vdd vdd ihs sky130_fd_sc_hd__inv_1
Xiihb ihs vss vss vdd vdd ihs_b sky130_fd_sc_hd__inv_1
Xiiho ihs_b vss vss vdd vdd vc_in_high sky130_fd_sc_hd__inv_1
Xiil ilo vss vss vdd vdd ils_b sky130_fd_sc_hd__inv_1
Xiilb ils_b vss vss vdd vdd ils sky130_fd_sc_hd__inv_1
Xiilo ils_b vss vss vdd vdd vc_in_low sky130_fd_sc_hd__inv_1
cw_hs hs vss 1f $ wire estimate
cw_hs_b hs_b vss 1f $ wire estimate
cw_ls_b ls_b vss 1f $ wire estimate
cw_ls ls vss 1f $ wire estimate
cw_ihs ihs vss 1f $ wire estimate
cw_ihs_b ihs_b vss 1f $ wire estimate
cw_ils_b ils_b vss 1f $ wire estimate
cw_ils ils vss 1f $ wire estimate

.ends vc_mon
