kotlane delay line: band table over the monitor's window, fixed current ratio and vc input capacitance

.include spice/vcdl.spice

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vline vddl 0 {vdd}
Vbias vddb 0 {vdd}
Vvc vc 0 0.9 ac 1
Vband0 band0 0 0
Vband1 band1 0 0

* BIAS
Vsense vc vc_bias 0
Xbias vc_bias vcn vcp vbn vbp vddb 0 vcdl_bias

* REFERENCE PATH
Vref ref 0 pulse(0 {vdd} 0.5n 50p 50p 20n 40n)
Rref ref ref_r 100
Xdrv ref_r 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4
Xrx ref_in line_in clk_ref vdd 0 ref_rx
Xdiv clk_ref 0 0 0 vdd vdd div_q sky130_fd_sc_hd__dfxtp_1

* LINE
Xline line_in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vddl 0 vcdl

* TAP BUFFERS
Xtap1 n1 tap1 vdd 0 tap_buf
Xtap2 n2 tap2 vdd 0 tap_buf
Xtap3 n3 tap3 vdd 0 tap_buf
Xtap4 n4 tap4 vdd 0 tap_buf
Xtap5 n5 tap5 vdd 0 tap_buf
Xtap6 n6 tap6 vdd 0 tap_buf
Xtap7 n7 tap7 vdd 0 tap_buf
Xtap8 n8 tap8 vdd 0 tap_buf
Cspine1 tap1 0 50f
Cspine2 tap2 0 50f
Cspine3 tap3 0 50f
Cspine4 tap4 0 50f
Cspine5 tap5 0 50f
Cspine6 tap6 0 50f
Cspine7 tap7 0 50f
Cspine8 tap8 0 50f

* DETECTOR BUFFERS
* n0 and n8 feed the detector, whose clock inputs are stood in for by kit inverters.
* n0 has no tap, so a second pd_buf takes the place of its tap_buf load, as in the top.
Xpd0 n0 ref_pd vdd 0 pd_buf
Xpdt0 n0 pdt0 vdd 0 pd_buf
Xpd1 n1 pd1 vdd 0 pd_buf
Xpd2 n2 pd2 vdd 0 pd_buf
Xpd3 n3 pd3 vdd 0 pd_buf
Xpd4 n4 pd4 vdd 0 pd_buf
Xpd5 n5 pd5 vdd 0 pd_buf
Xpd6 n6 pd6 vdd 0 pd_buf
Xpd7 n7 pd7 vdd 0 pd_buf
Xpd8 n8 fb_pd vdd 0 pd_buf
Xpfd_ref ref_pd 0 0 vdd vdd ref_pd_b sky130_fd_sc_hd__inv_2
Xpfd_fb fb_pd 0 0 vdd vdd fb_pd_b sky130_fd_sc_hd__inv_2

* CONTROL WINDOW
* The band ranges are taken between the monitor's own trip points, which follow vdd.
* vc falls from park in a search, so the window is from the low trip to the high release.
Vmon mon_vc 0 pwl(0 0.3 20u 1.6 40u 0.3)
Vmonsup vddm 0 {vdd}
Xmon mon_vc vc_low vc_high ibias_mon vddm 0 vc_mon
Xcgm ibias_cp ibias_ugb ibias_mon vddm 0 cgm_bias
Xld_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
Xld_ugb ibias_ugb ibias_ugb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
Xld_low vc_low 0 0 vddm vddm vc_low_b sky130_fd_sc_hd__inv_1
Xld_high vc_high 0 0 vddm vddm vc_high_b sky130_fd_sc_hd__inv_1

* CURRENT RATIO PROBES
* A second bias feeds four static cells whose outputs are held at vdd/2, so one
* stage 2 branch conducts in DC with either the fixed or the starving device cut off.
Xbias2 vc vcn2 vcp2 vbn2 vbp2 vdd 0 vcdl_bias
Xrn_c 0 hold_nc vcn2 vcp2 0 vbp2 0 0 0 vdd 0 vcdl_cell
Xrn_f 0 hold_nf 0 vcp2 vbn2 vbp2 0 0 0 vdd 0 vcdl_cell
Xrp_c vdd hold_pc vcn2 vcp2 vbn2 vdd 0 0 0 vdd 0 vcdl_cell
Xrp_f vdd hold_pf vcn2 vdd vbn2 vbp2 0 0 0 vdd 0 vcdl_cell
Vhold_nc hold_nc 0 {vdd/2}
Vhold_nf hold_nf 0 {vdd/2}
Vhold_pc hold_pc 0 {vdd/2}
Vhold_pf hold_pf 0 {vdd/2}

.control
set num_threads=1

* FIXED TO CONTROLLED CURRENT RATIO
alter vvc dc = 0.6
op
let vsup = v(vdd)
let half = 0.5 * vsup
set supply = "$&vsup"
set threshold = "$&half"
let ratio_n = i(vhold_nf) / i(vhold_nc)
let ratio_p = i(vhold_pf) / i(vhold_pc)
echo "ratio_n_vc0v6 = $&ratio_n"
echo "ratio_p_vc0v6 = $&ratio_p"
alter vvc dc = 1.3
op
let ratio_n = i(vhold_nf) / i(vhold_nc)
let ratio_p = i(vhold_pf) / i(vhold_pc)
let bias_uw = -1e6 * i(vbias) * v(vddb)
echo "ratio_n_vc1v3 = $&ratio_n"
echo "ratio_p_vc1v3 = $&ratio_p"
echo "bias_power_uw = $&bias_uw"

* VC INPUT CAPACITANCE
alter vvc dc = 0.9
ac lin 1 1e6 1e6
let cin_ff = 1e15 * abs(imag(i(vsense))) / (2 * pi * 1e6)
echo "vc_cap_ff = $&cin_ff"

* MONITOR TRIP POINTS
* A 40 us triangle on the monitor alone, with the reference held low so the line is idle.
alter @vref[pulse] = [ 0 0 0.5n 50p 50p 20n 40n ]
save mon_vc vc_low vc_high
tran 20n 40u 0 20n
let low_trip = -1
let low_release = -1
let high_trip = -1
let high_release = -1
meas tran low_release find v(mon_vc) when v(vc_low)=$threshold fall=1
meas tran high_trip find v(mon_vc) when v(vc_high)=$threshold rise=1
meas tran high_release find v(mon_vc) when v(vc_high)=$threshold fall=1
meas tran low_trip find v(mon_vc) when v(vc_low)=$threshold rise=1
set monitor_ok = 1
if low_trip < 0.3 | high_release < 0.3 | high_release < low_trip
  set monitor_ok = 0
end
echo "low_trip_v = $&low_trip"
echo "low_release_v = $&low_release"
echo "high_trip_v = $&high_trip"
echo "high_release_v = $&high_release"
set window_low = "$&low_trip"
set window_high = "$&high_release"
destroy all
alter @vref[pulse] = [ 0 $supply 0.5n 50p 50p 20n 40n ]

* BAND SWEEP
* Each point is a transient over the first rising edge, which leaves a settled
* DC state, so n8 pairs with the n0 edge that caused it. The time step and
* the stop time scale with the band's delay.
save n0 n8
* A missing trip point leaves a table that the post script refuses.
if $monitor_ok = 0
  echo "monitor trip points not found" > line_table.txt
else
echo "band vc delay_ps" > line_table.txt
foreach band 0 1 2 3
  foreach point 0 1 2 3 4 5 6 7
    let control = $window_low + ($window_high - $window_low) * $point / 7
    let code = $band
    let level0 = $supply * (code - 2 * floor(code / 2))
    let level1 = $supply * floor(code / 2)
    let tstep_band = 2e-12 * 1.4 ^ code
    let tstop_band = 1.5e-9 + 3e-9 * 1.5 ^ code
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vvc dc = $&control
    tran $&tstep_band $&tstop_band 0 $&tstep_band
    let edge_n0 = -1
    let edge_n8 = -1
    meas tran edge_n0 when v(n0)=$threshold rise=1
    meas tran edge_n8 when v(n8)=$threshold rise=1
    if edge_n0 > 0 & edge_n8 > edge_n0
      let cell_ps = (edge_n8 - edge_n0) / 8 * 1e12
      echo "$band $&control $&cell_ps" >> line_table.txt
    else
      echo "$band $&control missing" >> line_table.txt
    end
    destroy all
  end
end
end

* LINE POWER AT 600 MHZ, BAND 0
* Supply current of the ten cells over four cycles after four to settle.
alter vband0 dc = 0
alter vband1 dc = 0
alter @vref[pulse] = [ 0 $supply 0.5n 50p 50p 0.7833n 1.6667n ]
save vline#branch

alter vvc dc = 0.6
tran 2p 14.5n 0 2p
let current = 1
meas tran current avg i(vline) from=7.1667n to=13.8333n
if current < 0
  let power_uw = -1e6 * current * $supply
  echo "line_power_lo_uw = $&power_uw"
end
destroy all

alter vvc dc = 1.3
tran 2p 14.5n 0 2p
let current = 1
meas tran current avg i(vline) from=7.1667n to=13.8333n
if current < 0
  let power_uw = -1e6 * current * $supply
  echo "line_power_hi_uw = $&power_uw"
end
destroy all
.endc
.end
