kotlane fit: line delay against vc with the reference running, until the edges settle

.include spice/vcdl.spice

* SUPPLY AND CONTROLS
* tmax sets the largest time step in band 0, and each slower band takes 1.4 times the one before.
.param tmax=0
Vtmax tmax_set 0 {tmax}
Vsup vdd 0 {vdd}
Vvc vc 0 0.9
Vband0 band0 0 0
Vband1 band1 0 0

* REFERENCE PATH
* Each point sets its own period, with the high phase 50 ps short of half of it.
Vref ref 0 pulse(0 {vdd} 0.5n 50p 50p 0.7833n 1.6667n)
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

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let supply = v(vdd)
let tmax_start = v(tmax_set)
set supply = "$&supply"
set tmax_base = "$&tmax_start"
destroy all
let level = $supply
let tmax_base = $tmax_base
save n0 n8

* POINTS
* Band, vc and reference period of each point, in the order of the output files. Each
* list ends in a spare entry, because ngspice will not index a vector of one.
compose point_band values 0
compose point_vc values 0.9
compose point_period values 1.6667e-9

* SETTLING
* The line bias rings for 15 to 20 ns after the first edges, so each run goes on one
* period at a time until three edges in a row, from the third on, agree within the
* tolerance. The first two edges still carry the DC state and never count. A run
* stops after 28 periods in any case, and the fit then finds it unsettled.
let tolerance = 1e-3
let threshold = level / 2

let index = 0
while index < length(point_band) - 1
  let band = point_band[index]
  let level0 = level * (band - 2 * floor(band / 2))
  let level1 = level * floor(band / 2)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  let control = point_vc[index]
  alter vvc dc = $&control
  let period = point_period[index]
  let width = period / 2 - 50e-12
  alter @vref[pulse] = [ 0 $&level 0.5e-9 50e-12 50e-12 $&width $&period ]
  let tstep_point = tmax_base * 1.4 ^ band
  let tstop_point = 0.5e-9 + 30 * period
  let check = 0.5e-9 + period

  stop when time > $&check
  tran $&tstep_point $&tstop_point 0 $&tstep_point
  let counted = 0
  let delay1 = 0
  let delay2 = 0
  let delay3 = 0
  let done = 0
  repeat 28

    * NEW EDGES AT N8
    * Rises are counted on the samples, so that no measure runs past the last edge.
    let above = v(n8) gt threshold
    let samples = length(above)
    let rises = floor(mean(above[1,samples-1] gt above[0,samples-2]) * (samples - 1) + 0.5)
    repeat 3
      if counted >= rises
        break
      end
      let counted = counted + 1
      meas tran edge_n8 when v(n8)=$&threshold rise=$&counted
      meas tran edge_n0 when v(n0)=$&threshold rise=$&counted
      let delay1 = delay2
      let delay2 = delay3
      let delay3 = edge_n8 - edge_n0
      if counted >= 5
        if abs(delay1 - delay2) + abs(delay2 - delay3) <= tolerance * delay3
          let done = 1
        end
      end
    end

    if done = 1
      break
    end
    let check = check + period
    delete all
    stop when time > $&check
    resume
  end
  delete all
  set point = "$&index"
  wrdata running_{$point}.txt v(n0) v(n8)
  destroy all
  let index = index + 1
end
.endc
.end
