kotlane fit: window sampler edges

* TIMING
* tap2 and tap5 sit where one period of line delay puts them. The control block moves
* the fb edge by altering its source, and the altered pulse repeats tper and tedge as numbers.
.param tper = 1.6667n
.param tedge = 50p
.param tstart = 0.5n
.param dly2 = {tper/4}
.param dly5 = {5*tper/8}
.param supply = {vdd}
Vsup vdd 0 {supply}

* DETECTOR CLOCKS
Vref sref 0 pulse(0 {supply} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vfb sfb 0 pulse(0 {supply} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Rref sref gref 100
Rfb sfb gfb 100
Xbref gref 0 0 vdd vdd n0 sky130_fd_sc_hd__clkbuf_4
Xbfb gfb 0 0 vdd vdd n8 sky130_fd_sc_hd__clkbuf_4
Xpref n0 ref_pd vdd 0 pd_buf
Xpfb n8 fb_pd vdd 0 pd_buf

* TAPS
Vt2 st2 0 pulse(0 {supply} {tstart+dly2} {tedge} {tedge} {tper/2-tedge} {tper})
Vt5 st5 0 pulse(0 {supply} {tstart+dly5-tper} {tedge} {tedge} {tper/2-tedge} {tper})
Rt2 st2 gt2 100
Rt5 st5 gt5 100
Xbt2 gt2 0 0 vdd vdd n2 sky130_fd_sc_hd__clkbuf_4
Xbt5 gt5 0 0 vdd vdd n5 sky130_fd_sc_hd__clkbuf_4
Xtap2 n2 tap2 vdd 0 tap_buf
Xtap5 n5 tap5 vdd 0 tap_buf
Cspine2 tap2 0 50f
Cspine5 tap5 0 50f

* SAMPLER
* The window flops do not use the enable, so it stays low. The flag loads are the logic's
* synchroniser inputs, clocked from a held low clock.
Ven pd_en_a 0 0
Xsmp ref_pd fb_pd tap2 tap5 pd_en_a pd_en early late order_ok vdd 0 sampler
Xlen pd_en 0 0 vdd vdd pd_en_load sky130_fd_sc_hd__inv_1
Xlearly 0 early 0 0 vdd vdd early_sync sky130_fd_sc_hd__dfxtp_1
Xllate 0 late 0 0 vdd vdd late_sync sky130_fd_sc_hd__dfxtp_1
Xlorder 0 order_ok 0 0 vdd vdd order_sync sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
op
let supply = v(vdd)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
destroy all

* BRACKETS
* Skew of fb after ref inside and outside each window edge, and the number of halvings
set early_inside = 0
set early_outside = -300e-12
set late_inside = 0
set late_outside = 300e-12
set halvings = 7

* BISECTION
* Each window edge is found by bisection over the skew of fb after ref, with one short
* run a step. Two runs first check that the bracket holds, else the edge is not printed.
* A flag is read before the second edges, because the first sample from the DC state
* already holds the steady-state decision.
foreach flag early late
  set inside = $early_inside
  set outside = $early_outside
  strcmp differs $flag late
  if $differs = 0
    set inside = $late_inside
    set outside = $late_outside
  end
  let delay = 0.5e-9 + $outside
  alter @vfb[pulse] = [ 0 $supply $&delay 50p 50p 0.78335n 1.6667n ]
  tran 20p 2.1n 0 20p
  meas tran level find v($flag) at=2n
  let bracket = level gt $half
  set bracket = "$&bracket"
  destroy all
  let delay = 0.5e-9 + $inside
  alter @vfb[pulse] = [ 0 $supply $&delay 50p 50p 0.78335n 1.6667n ]
  tran 20p 2.1n 0 20p
  meas tran level find v($flag) at=2n
  let bracket = $bracket & (level lt $half)
  set bracket = "$&bracket"
  destroy all
  if $bracket = 1
    repeat $halvings
      let middle = ($inside + $outside) / 2
      set probe = "$&middle"
      let delay = 0.5e-9 + middle
      alter @vfb[pulse] = [ 0 $supply $&delay 50p 50p 0.78335n 1.6667n ]
      tran 20p 2.1n 0 20p
      meas tran level find v($flag) at=2n
      let high = level gt $half
      set high = "$&high"
      destroy all
      if $high = 1
        set outside = $probe
      else
        set inside = $probe
      end
    end
    let edge_ps = 1e12 * abs($inside + $outside) / 2
    echo "window_{$flag}_ps = $&edge_ps"
  else
    echo "window_{$flag}_ps = unbracketed"
  end
end
.endc
.end
