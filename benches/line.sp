kotlane delay line: band table over the monitor's outer and inner windows, fixed current ratio and vc input capacitance

.include spice/vcdl.spice
.include spice/vcdl_cell.spice
.include spice/vcdl_bias.spice
.include spice/ref_rx.spice
.include spice/tap_buf.spice
.include spice/pd_buf.spice
.include spice/vc_mon.spice
.include spice/cgm_bias.spice

* SUPPLIES AND CONTROLS
* points sets the samples a band: 2 takes the window's ends, more give the tuning curves.
.param points=2
Vpoints points_set 0 {points}
* trips=1 takes the window from the four trip parameters, measured by the caller on the
* monitor alone, and leaves out this deck's own monitor runs.
.param trips=0
.param low_trip=0
.param in_low_trip=0
.param in_high_release=0
.param high_release=0
Vtrips trips_set 0 {trips}
Vlow_trip low_trip_set 0 {low_trip}
Vin_low_trip in_low_trip_set 0 {in_low_trip}
Vin_high_release in_high_release_set 0 {in_high_release}
Vhigh_release high_release_set 0 {high_release}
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
Vmon mon_vc 0 pwl(0 1.6 0.3u 1.6 2.3u 0.3)
Vmonsup vddm 0 {vdd}
Xmon mon_vc vc_low vc_high vc_in_low vc_in_high ibias_mon vddm 0 vc_mon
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

* KLU gives the same edges as the default solver in less time.
.options klu

.control
set num_threads=1

* FIXED TO CONTROLLED CURRENT RATIO
alter vvc dc = 0.6
op
let samples = v(points_set)
let given = v(trips_set)
let given_low = v(low_trip_set)
let given_in_low = v(in_low_trip_set)
let given_in_high = v(in_high_release_set)
let given_high = v(high_release_set)
set trips_given = "$&given"
set given_low = "$&given_low"
set given_in_low = "$&given_in_low"
set given_in_high = "$&given_in_high"
set given_high = "$&given_high"
let vsup = v(vdd)
let half = 0.5 * vsup
set supply = "$&vsup"
set sample_count = "$&samples"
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
* The line is idle here. The reference's first edge is moved past the runs, because a
* pulse source held at 0 V still cuts the step at each of its edge times, which took
* these runs to four times the steps.
* vc falls from park over 2 us to find the four trip points that bound the outer and
* inner windows roughly. It then falls from park through them at 65 mV/us, as in a
* search, from 60 mV above the rough high release to 60 mV below the rough inner high
* release, and likewise over the inner low and low trips. Each inner trip lies about
* 0.1 V inside its outer one, so one slow segment serves each pair. The whole line is
* in the matrix, so the slow ramps are kept short. The line bench measures the trips on
* the monitor alone and gives them to this deck, which is much cheaper; the tuning,
* crossings and drawn-line runs still take them here.
if $trips_given > 0.5
  destroy all
  let low_trip = $given_low
  let in_low_trip = $given_in_low
  let in_high_release = $given_in_high
  let high_release = $given_high
  set monitor_ok = 0
  if low_trip > 0.3 & in_low_trip > low_trip
    if in_high_release > in_low_trip & high_release > in_high_release
      set monitor_ok = 1
    end
  end
  if $monitor_ok = 1
    echo "low_trip_v = $&low_trip"
    echo "in_low_trip_v = $&in_low_trip"
    echo "in_high_release_v = $&in_high_release"
    echo "high_release_v = $&high_release"
    echo "trip vc" > line_window.txt
    echo "low $&low_trip" >> line_window.txt
    echo "in_low $&in_low_trip" >> line_window.txt
    echo "in_high_release $&in_high_release" >> line_window.txt
    echo "high_release $&high_release" >> line_window.txt
    set window_low = "$&low_trip"
    set window_high = "$&high_release"
    set window_in_low = "$&in_low_trip"
    set window_in_high = "$&in_high_release"
  end
else
  alter @vref[pulse] = [ 0 0 1 50p 50p 20n 40n ]
  save mon_vc vc_low vc_high vc_in_low vc_in_high
  tran 5n 2.3u 0 5n
  let coarse_low = -1
  let coarse_high = -1
  let coarse_in_low = -1
  let coarse_in_high = -1
  meas tran coarse_high find v(mon_vc) when v(vc_high)=$threshold fall=1
  meas tran coarse_in_high find v(mon_vc) when v(vc_in_high)=$threshold fall=1
  meas tran coarse_in_low find v(mon_vc) when v(vc_in_low)=$threshold rise=1
  meas tran coarse_low find v(mon_vc) when v(vc_low)=$threshold rise=1
  set coarse_low_text = "$&coarse_low"
  set coarse_high_text = "$&coarse_high"
  set coarse_in_low_text = "$&coarse_in_low"
  set coarse_in_high_text = "$&coarse_in_high"
  destroy all
  let coarse_low = $coarse_low_text
  let coarse_high = $coarse_high_text
  let coarse_in_low = $coarse_in_low_text
  let coarse_in_high = $coarse_in_high_text
  set monitor_ok = 0
  let ordered = 0
  if coarse_low > 0.3 & coarse_in_low > coarse_low + 0.03
    if coarse_in_high > coarse_in_low + 0.2 & coarse_high > coarse_in_high + 0.03
      let ordered = 1
    end
  end
  if ordered = 1
    let v1 = coarse_high + 0.06
    let v2 = coarse_in_high - 0.06
    let v3 = coarse_in_low + 0.06
    let v4 = coarse_low - 0.06
    let t2 = 0.5e-6 + (v1 - v2) / 65e3
    let t3 = t2 + 0.3e-6
    let t4 = t3 + (v3 - v4) / 65e3
    let t5 = t4 + 0.2e-6
    alter @vmon[pwl] = [ 0 1.6 0.3e-6 1.6 0.5e-6 $&v1 $&t2 $&v2 $&t3 $&v3 $&t4 $&v4 $&t5 $&v4 ]
    tran 5n $&t5 0 5n
    let low_trip = -1
    let high_release = -1
    let in_low_trip = -1
    let in_high_release = -1
    meas tran high_release find v(mon_vc) when v(vc_high)=$threshold fall=1
    meas tran in_high_release find v(mon_vc) when v(vc_in_high)=$threshold fall=1
    meas tran in_low_trip find v(mon_vc) when v(vc_in_low)=$threshold rise=1
    meas tran low_trip find v(mon_vc) when v(vc_low)=$threshold rise=1
    let ordered = 0
    if low_trip > 0.3 & in_low_trip > low_trip
      if in_high_release > in_low_trip & high_release > in_high_release
        let ordered = 1
      end
    end
    if ordered = 1
      set monitor_ok = 1
      echo "low_trip_v = $&low_trip"
      echo "in_low_trip_v = $&in_low_trip"
      echo "in_high_release_v = $&in_high_release"
      echo "high_release_v = $&high_release"
      echo "trip vc" > line_window.txt
      echo "low $&low_trip" >> line_window.txt
      echo "in_low $&in_low_trip" >> line_window.txt
      echo "in_high_release $&in_high_release" >> line_window.txt
      echo "high_release $&high_release" >> line_window.txt
      set window_low = "$&low_trip"
      set window_high = "$&high_release"
      set window_in_low = "$&in_low_trip"
      set window_in_high = "$&in_high_release"
    end
    destroy all
  end
end
alter @vref[pulse] = [ 0 $supply 0.5n 50p 50p 20n 40n ]

* BAND ENDS
* Each point is a transient over the first rising edge from a settled DC state, so
* n8 pairs with the n0 edge that caused it. The bands are taken at the window's two
* ends, fastest point first, and then at the inner high release and the inner low
* trip. A run stops at the first n8 edge, so its stop time is only a bound that
* follows from the delay before it. ngspice reports that stop as an interrupted run
* after a convergence message, which is expected. A point whose n8 edge falls past
* its stop time is run once more with four times the time, but its failed measure
* stays in the log and fails the run, so the bound allows a point four times slower
* than the one before it (band 3 spans up to 2.4 at ss_cold). Vectors that must
* outlive a run are set after its destroy.
* The step limit starts at 10 ps in band 0. Against 5 ps it moved band 0's points by
* 0.1 ps and band 3's by 0.4 ps at ss, and 5 ps moved every band end by 0.12 ps or less
* against 2 ps at tt and ss_cold.
save n0 n8
if $monitor_ok = 0
  echo "monitor trip points not found" > line_table.txt
  echo "monitor trip points not found" > line_window.txt
else
echo "band vc delay_ps" > line_table.txt
let points = $sample_count
let inner_high_index = points
let inner_low_index = points + 1
let total = points + 2
let last_ps = 150
foreach band 0 1 2 3
  let code = $band
  let level0 = $supply * (code - 2 * floor(code / 2))
  let level1 = $supply * floor(code / 2)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  let tstep_point = 1e-11 * 1.4 ^ code
  let index = 0
  while index < total
    let control = $window_high - ($window_high - $window_low) * index / (points - 1)
    if index = inner_high_index
      let control = $window_in_high
    end
    if index = inner_low_index
      let control = $window_in_low
    end
    alter vvc dc = $&control
    let tstop_point = 1e-9 + 32e-12 * last_ps
    let attempt = 0
    let cell_ps = -1
    while attempt < 2
      stop when v(n8) > $threshold
      tran $&tstep_point $&tstop_point 0 $&tstep_point
      delete all
      let edge_n0 = -1
      let edge_n8 = -1
      meas tran edge_n0 when v(n0)=$threshold rise=1
      meas tran edge_n8 when v(n8)=$threshold rise=1
      let measured = -1
      if edge_n0 > 0 & edge_n8 > edge_n0
        let measured = (edge_n8 - edge_n0) / 8 * 1e12
      end
      set measured_text = "$&measured"
      destroy all
      let cell_ps = $measured_text
      let attempt = attempt + 1
      if cell_ps > 0
        let attempt = 2
      end
      let tstop_point = 4 * tstop_point
    end
    if cell_ps > 0
      echo "$band $&control $&cell_ps" >> line_table.txt
      let last_ps = cell_ps
    else
      echo "$band $&control missing" >> line_table.txt
    end
    let index = index + 1
  end
end
end

.endc
.end
