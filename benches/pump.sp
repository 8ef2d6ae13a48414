kotlane pump testbench: held currents against vc

* SUPPLY
Vsup vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* HELD CURRENT AT FIXED VC
* One pump holds up asserted and the other dn, both on the swept vc source.
Vvc vcs 0 0.9
Vmu vcs vcu 0
Vmd vcs vcd 0
Ibcu vdd ibcu 10u
Ibgu vdd ibgu 10u
Ibcd vdd ibcd 10u
Ibgd vdd ibgd 10u
Rhu hi ghu 100
Rlu lo glu 100
Rld lo gld 100
Rhd hi ghd 100
Xbhu ghu 0 0 vdd vdd upu sky130_fd_sc_hd__clkbuf_4
Xblu glu 0 0 vdd vdd dnu sky130_fd_sc_hd__clkbuf_4
Xbld gld 0 0 vdd vdd upd sky130_fd_sc_hd__clkbuf_4
Xbhd ghd 0 0 vdd vdd dnd sky130_fd_sc_hd__clkbuf_4
Xcpu upu dnu vcu vdumu ibcu vdd 0 cp
Xugu vcu vdumu ibgu vdd 0 ugb
Xcpd upd dnd vcd vdumd ibcd vdd 0 cp
Xugd vcd vdumd ibgd vdd 0 ugb

* HELD UP CURRENT FROM THE BIAS BLOCK
Vvb vcb 0 0.9
Xbias ibcb ibgb ibmb vdd 0 cgm_bias
XMmon ibmb ibmb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rhb hi ghb 100
Rlb lo glb 100
Xbhb ghb 0 0 vdd vdd upb sky130_fd_sc_hd__clkbuf_4
Xblb glb 0 0 vdd vdd dnb sky130_fd_sc_hd__clkbuf_4
Xcpb upb dnb vcb vdumb ibcb vdd 0 cp
Xugb vcb vdumb ibgb vdd 0 ugb

.control
set num_threads=1
* CURRENT AGAINST VC
dc Vvc 0.5 1.3 0.2
let iup = -i(vmu)
let idn = i(vmd)
let mis = 100*abs(iup-idn)/((iup+idn)/2)
let i_up_ua = 1e6*iup[2]
let i_dn_ua = 1e6*idn[2]
let mismatch_pct = vecmax(mis)
let i_up_lo_ua = 1e6*iup[0]
let i_dn_lo_ua = 1e6*idn[0]
let i_up_hi_ua = 1e6*iup[4]
let i_dn_hi_ua = 1e6*idn[4]
let i_up_bias_ua = 1e6*i(vvb)[2]
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "i_up_lo_ua = $&i_up_lo_ua"
echo "i_dn_lo_ua = $&i_dn_lo_ua"
echo "i_up_hi_ua = $&i_up_hi_ua"
echo "i_dn_hi_ua = $&i_dn_hi_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "i_up_bias_ua = $&i_up_bias_ua"
.endc
.end
