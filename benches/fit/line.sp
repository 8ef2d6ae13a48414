kotlane fit: line delay against vc, one edge from a settled DC state

.include spice/vcdl.spice

* SUPPLY AND CONTROLS
* tmax sets the largest time step in band 0, and each slower band takes 1.4 times the one before.
.param tmax=0
Vtmax tmax_set 0 {tmax}
Vsup vdd 0 {vdd}
Vvc vc 0 0.9
Vband0 band0 0 0
Vband1 band1 0 0
Btemp temp_node 0 V=temper

* REFERENCE PATH
Vref ref 0 pulse(0 {vdd} 0.5n 50p 50p 20n 40n)
Rref ref ref_r 100
Xdrv ref_r 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4
Xrx ref_in line_in clk_ref vdd 0 ref_rx
Xdiv clk_ref 0 0 0 vdd vdd div_q sky130_fd_sc_hd__dfxtp_1

* LINE AND BIAS
Xbias vc vcn vcp vbn vbp vdd 0 vcdl_bias
Xline line_in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd 0 vcdl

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
* n0 has no tap, so a second pd_buf stands in for its tap_buf load, as in the top.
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

* KLU gives the same edges as the default solver in about five sixths of the time.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let supply = v(vdd)
let temp_start = v(temp_node)
let tmax_start = v(tmax_set)
set supply = "$&supply"
set temp_now = "$&temp_start"
set tmax_base = "$&tmax_start"
destroy all
save n0 n8

* ONE EDGE A POINT
* Each run stops at the first n8 edge, so the stop time is only a bound. It follows
* from the delay before, and points run from the fastest to the slowest. ngspice
* reports the stop as an interrupted run with a convergence message, which is expected.
let last_ps = 150
foreach case nominal
  let level = $supply
  strcmp differs $case supply_high
  if $differs = 0
    let level = 1.01 * $supply
  end
  strcmp differs $case cold
  if $differs = 0
    let cooler = $temp_now - 10
    option temp = $&cooler
  end
  alter vsup dc = $&level
  let half = level / 2
  set threshold = "$&half"
  foreach band 0
    let code = $band
    let level0 = level * (code - 2 * floor(code / 2))
    let level1 = level * floor(code / 2)
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    let tstep_point = $tmax_base * 1.4 ^ code
    foreach control 0.9
      alter vvc dc = $control
      let tstop_point = 2e-9 + 40e-12 * last_ps
      stop when v(n8) > $threshold
      tran $&tstep_point $&tstop_point 0 $&tstep_point
      delete all
      let edge_n8 = -1
      meas tran edge_n0 when v(n0)=$threshold rise=1
      meas tran edge_n8 when v(n8)=$threshold rise=1
      if edge_n8 > 0
        wrdata line_{$case}_b{$band}_{$control}.txt v(n0) v(n8)
        let measured = (edge_n8 - edge_n0) / 8 * 1e12
        set measured_text = "$&measured"
      else
        set measured_text = "$&last_ps"
      end
      destroy all
      let last_ps = $measured_text
    end
  end
  option temp = $temp_now
end
.endc
.end
