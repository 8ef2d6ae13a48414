kotlane delay line: band table over the monitor's outer and inner windows, fixed current ratio and vc input capacitance

.include spice/vcdl.spice
.include spice/vcdl_cell.spice
.include spice/vcdl_bias.spice
.include spice/ref_rx.spice
.include spice/tap_buf.spice
.include spice/pd_buf.spice

* SUPPLIES AND CONTROLS
* points sets the samples a band: 2 takes the window's ends, more give the tuning curves.
.param points=2
Vpoints points_set 0 {points}
* The window's trips come from the monitor alone, measured by the script that runs this
* deck on a ramp at the slew rate of a search. With the line in the matrix the same slow
* ramp cost three times the rest of the bench.
.param low_trip=0
.param in_low_trip=0
.param in_high_release=0
.param high_release=0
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
let given_low = v(low_trip_set)
let given_in_low = v(in_low_trip_set)
let given_in_high = v(in_high_release_set)
let given_high = v(high_release_set)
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

* CONTROL WINDOW
* The band ranges are taken between the monitor's own trip points, which follow vdd.
* vc falls from park in a search, so the window is from the low trip to the high release.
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
  echo "window trips missing or out of order" > line_table.txt
  echo "window trips missing or out of order" > line_window.txt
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
