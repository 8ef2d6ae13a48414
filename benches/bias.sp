kotlane bias bench: constant-gm reference start-up and output currents

* SUPPLIES
* Three copies of the reference see supply ramps of 1 us, 10 us and 10 ns.
Vsup vdd 0 pwl(0 0 1u {vdd})
Vslow vdds 0 pwl(0 0 10u {vdd})
Vfast vddf 0 pwl(0 0 10n {vdd})

* REFERENCE UNDER TEST
* Output currents are read across 1 kOhm sense resistors. A voltage source would carry the
* point-to-point ringing that trap integration leaves in branch currents after a ramp corner.
Xbias icp iugb imon vdd 0 cgm_bias
Rcp icp dcp 1k
Rugb iugb dugb 1k
Rmon imon dmon 1k
XDcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in
XDugb dugb dugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in
XDmon dmon dmon 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in

* SLOW SUPPLY COPY
Xslow scp sugb smon vdds 0 cgm_bias
Rscp scp dscp 1k
XDscp dscp dscp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in
XDsugb sugb sugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in
XDsmon smon smon 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in

* FAST SUPPLY COPY
Xfast fcp fugb fmon vddf 0 cgm_bias
Rfcp fcp dfcp 1k
XDfcp dfcp dfcp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in
XDfugb fugb fugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in
XDfmon fmon fmon 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in

* COMPLIANCE COPY
* One output is forced across the consumer diode range of 0.5 to 0.9 V.
Vcomp vddc 0 {vdd}
Xcomp ccp cugb cmon vddc 0 cgm_bias
Vforce ccp 0 0.7
XDcugb cugb cugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in
XDcmon cmon cmon 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer stand-in

.control
set num_threads=1
tran 1n 13u 0 1n

* FINAL CURRENTS
let icpv = (v(icp) - v(dcp)) / 1k
let iugbv = (v(iugb) - v(dugb)) / 1k
let imonv = (v(imon) - v(dmon)) / 1k
let iscpv = (v(scp) - v(dscp)) / 1k
let ifcpv = (v(fcp) - v(dfcp)) / 1k
meas tran icp find icpv at=3u
meas tran iugb find iugbv at=3u
meas tran imon find imonv at=3u
meas tran iscp find iscpv at=13u
meas tran ifcp find ifcpv at=3u
meas tran isup avg i(vsup) from=2.5u to=3u
meas tran vcons find v(dcp) at=3u
meas tran vsupply find v(vdd) at=3u

* SETTLING
* Each output counts as started once it stays within 2 % of its final value.
let ecp = abs(icpv / icp - 1)
let eugb = abs(iugbv / iugb - 1)
let emon = abs(imonv / imon - 1)
let escp = abs(iscpv / iscp - 1)
let efcp = abs(ifcpv / ifcp - 1)
meas tran tcp when ecp=0.02 fall=last from=0 to=3u
meas tran tugb when eugb=0.02 fall=last from=0 to=3u
meas tran tmon when emon=0.02 fall=last from=0 to=3u
meas tran tscp when escp=0.02 fall=last from=0 to=13u
meas tran tfcp when efcp=0.02 fall=last from=0 to=3u
let tlast = tcp
if tugb gt tlast
  let tlast = tugb
end
if tmon gt tlast
  let tlast = tmon
end
meas tran vstart find v(vdd) at=tlast
meas tran vsstart find v(vdds) at=tscp

* Settling inside the ramp counts as zero start-up time.
let startup = (tlast - 1u) * 1e9
if startup lt 0
  let startup = 0
end
let sstartup = (tscp - 10u) * 1e9
if sstartup lt 0
  let sstartup = 0
end
let fstartup = (tfcp - 10n) * 1e9
if fstartup lt 0
  let fstartup = 0
end

* POWER
* Everything drawn from the supply, and the share left after the three outputs.
let power = -isup * vsupply * 1e6
let own = (-isup - icp - iugb - imon) * vsupply * 1e6

let cp_ua = icp * 1e6
let ugb_ua = iugb * 1e6
let mon_ua = imon * 1e6
let slow_ua = iscp * 1e6
let fast_ua = ifcp * 1e6
echo "i_cp_ua = $&cp_ua"
echo "i_ugb_ua = $&ugb_ua"
echo "i_mon_ua = $&mon_ua"
echo "consumer_v = $&vcons"
echo "startup_ns = $&startup"
echo "start_vdd_v = $&vstart"
echo "bias_power_uw = $&power"
echo "bias_own_uw = $&own"
echo "slow_ramp_i_cp_ua = $&slow_ua"
echo "slow_ramp_startup_ns = $&sstartup"
echo "slow_ramp_start_vdd_v = $&vsstart"
echo "fast_ramp_i_cp_ua = $&fast_ua"
echo "fast_ramp_startup_ns = $&fstartup"

* OUTPUT COMPLIANCE
* Reload the circuit before the sweep. A dc sweep that follows a transient keeps each junction
* diode's transient conductance, and the diffusion resistor's diodes would then leak tens of uA.
reset
dc vforce 0.5 0.9 0.2
let iforce = -i(vforce)
let spread = (iforce[0] - iforce[2]) / iforce[1] * 100
echo "compliance_pct = $&spread"
.endc

.end
