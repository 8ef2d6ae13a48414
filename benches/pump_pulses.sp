kotlane pump testbench: pulses on the loop capacitor and park

* SUPPLY AND TIMING
.param tper = 1.6667n
* The kit buffer stretches the pulse by about 11 ps at tt, so 169 ps here gives 180 ps at the pump.
.param tpulse = 169p
.param tedge = 50p
.param tstart = 1n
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

* EQUAL PULSES ON THE LOOP CAPACITOR
* The same up and dn drive three pumps whose loop capacitors sit near 0.5, 0.9 and 1.3 V. The low one starts at 0.45 V because it rises by about 50 mV while the ugb settles.
Vpu spu 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tpulse-tedge} {tper})
Vpd spd 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tpulse-tedge} {tper})
.subckt pumpcap su sd vc vdd
Rpu su gu 100
Rpd sd gd 100
Rkt vdd gk 100
Xbu gu 0 0 vdd vdd up sky130_fd_sc_hd__clkbuf_4
Xbd gd 0 0 vdd vdd dn sky130_fd_sc_hd__clkbuf_4
Xbk gk 0 0 vdd vdd park_b sky130_fd_sc_hd__clkbuf_4
Ibc vdd ibc 10u
Ibg vdd ibg 10u
Xcp up dn vc vdum ibc vdd 0 cp
Xug vc vdum ibg vdd 0 ugb
Xlf vc park_b vdd 0 lf
.ends pumpcap
Xtl spu spd vcl vdd pumpcap
Xtm spu spd vcm vdd pumpcap
Xth spu spd vch vdd pumpcap

* PARK FROM 0.5 V
Vpk spk 0 pulse({vdd} 0 {tstart} {tedge} {tedge} 1 2)
Rpk spk gpk 100
Xbpk gpk 0 0 vdd vdd parkp_b sky130_fd_sc_hd__clkbuf_4
Ibcp vdd ibcp 10u
Ibgp vdd ibgp 10u
Rlp lo glp 100
Xblp glp 0 0 vdd vdd offp sky130_fd_sc_hd__clkbuf_4
Xcpp offp offp vcp vdump ibcp vdd 0 cp
Xugp vcp vdump ibgp vdd 0 ugb
Xlfp vcp parkp_b vdd 0 lf

.ic v(vcl)=0.45 v(xtl.vdum)=0.45 v(vcm)=0.9 v(xtm.vdum)=0.9 v(vch)=1.3 v(xth.vdum)=1.3 v(vcp)=0.5 v(vdump)=0.5

.control
set num_threads=1
let failed = 0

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
let icp = (iup[2] + idn[2])/2
set icp = "$&icp"

* PULSES AND PARK
* vc is sampled just before each pulse. The first 16 cycles are left out because the ugb needs them to settle.
* A 6 ps step limit moved the phase error equivalents by 0.24 ps or less against 2 ps at tt and
* ss_cold. Larger limits moved spe_hi_ps by over 0.3 ps. The run goes on to 60 ns because the
* parked vc crosses 1.7 V about 55 ns into the run at ss, where vdd is 1.71 V.
tran 6p 60n
let vhalf = v(vdd)[0]/2
let ncyc = 16
let tfirst = 1n + 16*1.6667n - 0.1n
let tlast = tfirst + ncyc*1.6667n
let tcycle = tlast - 1.6667n
foreach node vcl vcm vch
  meas tran vfirst find v($node) at=$&tfirst
  meas tran vlast find v($node) at=$&tlast
  meas tran vmax max v($node) from=$&tcycle to=$&tlast
  meas tran vmin min v($node) from=$&tcycle to=$&tlast
  let dv_$node = 1e3*(vlast - vfirst)/ncyc
  let ripple_$node = 1e3*(vmax - vmin)
end
let dv_cycle_mv = dv_vcm
let spe_equiv_ps = 1e12*(dv_cycle_mv*1e-3)*1e-12/$icp
let ripple_mv = ripple_vcm
let spe_lo_ps = 1e12*(dv_vcl*1e-3)*1e-12/$icp
let spe_hi_ps = 1e12*(dv_vch*1e-3)*1e-12/$icp
let ripple_lo_mv = ripple_vcl
let ripple_hi_mv = ripple_vch
echo "dv_cycle_mv = $&dv_cycle_mv"
echo "spe_equiv_ps = $&spe_equiv_ps"
echo "ripple_mv = $&ripple_mv"
echo "spe_lo_ps = $&spe_lo_ps"
echo "spe_hi_ps = $&spe_hi_ps"
echo "ripple_lo_mv = $&ripple_lo_mv"
echo "ripple_hi_mv = $&ripple_hi_mv"

let tuprise = -1
let tupfall = -1
let tdnrise = -1
let tdnfall = -1
meas tran tuprise when v(xtm.up)=$&vhalf rise=20
meas tran tupfall when v(xtm.up)=$&vhalf fall=20
meas tran tdnrise when v(xtm.dn)=$&vhalf rise=20
meas tran tdnfall when v(xtm.dn)=$&vhalf fall=20
if tuprise < 0 or tupfall < 0 or tdnrise < 0 or tdnfall < 0
  echo "pulse edges not found"
  let failed = failed + 1
else
  let up_width_ps = 1e12*(tupfall - tuprise)
  let dn_width_ps = 1e12*(tdnfall - tdnrise)
  echo "up_width_ps = $&up_width_ps"
  echo "dn_width_ps = $&dn_width_ps"
end

let tparkb = -1
let tpark = -1
meas tran tparkb when v(parkp_b)=$&vhalf fall=1
meas tran tpark when v(vcp)=1.7 rise=1
if tparkb < 0 or tpark < 0
  echo "park crossing not found"
  let failed = failed + 1
else
  let park_ns = 1e9*(tpark - tparkb)
  echo "park_ns = $&park_ns"
end

echo "measures_failed = $&failed"
.endc
.end
