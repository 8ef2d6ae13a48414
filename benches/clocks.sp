kotlane clocks testbench

* TIMING
* skew is the delay of fb after ref, dly2 and dly5 place the rising edges of tap2
* and tap5 after the reference edge.
.param tper = 1.6667n
.param tedge = 50p
.param tstart = 0.5n
.param skew = 0
.param dly2 = {tper/4}
.param dly5 = {5*tper/8}
Vsup vdd 0 {vdd}

* DIVIDER
Vclk sclk 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Rclk sclk gclk 100
Xbclk gclk 0 0 vdd vdd clk_ref sky130_fd_sc_hd__clkbuf_4
Vrst rst_b 0 pwl(0 0 2n 0 2.05n {vdd})
Xdiv clk_ref rst_b clk_ctl vdd 0 ref_div
Xlctl clk_ctl 0 0 vdd vdd ctl_load sky130_fd_sc_hd__clkbuf_4

* DETECTOR CLOCKS
Vref sref 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vfb sfb 0 pulse(0 {vdd} {tstart+skew} {tedge} {tedge} {tper/2-tedge} {tper})
Rref sref gref 100
Rfb sfb gfb 100
Xbref gref 0 0 vdd vdd n0 sky130_fd_sc_hd__clkbuf_4
Xbfb gfb 0 0 vdd vdd n8 sky130_fd_sc_hd__clkbuf_4
Xpref n0 ref_pd vdd 0 pd_buf
Xpfb n8 fb_pd vdd 0 pd_buf

* TAPS
Vt2 st2 0 pulse(0 {vdd} {tstart+dly2} {tedge} {tedge} {tper/2-tedge} {tper})
Vt5 st5 0 pulse(0 {vdd} {tstart+dly5-tper} {tedge} {tedge} {tper/2-tedge} {tper})
Rt2 st2 gt2 100
Rt5 st5 gt5 100
Xbt2 gt2 0 0 vdd vdd n2 sky130_fd_sc_hd__clkbuf_4
Xbt5 gt5 0 0 vdd vdd n5 sky130_fd_sc_hd__clkbuf_4
Xtap2 n2 tap2 vdd 0 tap_buf
Xtap5 n5 tap5 vdd 0 tap_buf
Cspine2 tap2 0 50f
Cspine5 tap5 0 50f

* SAMPLER
* The enable request rises and falls away from any clock edge.
Ven pd_en_a 0 pwl(0 0 3.1n 0 3.15n {vdd} 20.3n {vdd} 20.35n 0)
Xsmp ref_pd fb_pd tap2 tap5 pd_en_a pd_en early late order_ok vdd 0 sampler
Xlen pd_en 0 0 vdd vdd pd_en_load sky130_fd_sc_hd__inv_1
Xlearly clk_ctl early 0 0 vdd vdd early_sync sky130_fd_sc_hd__dfxtp_1
Xllate clk_ctl late 0 0 vdd vdd late_sync sky130_fd_sc_hd__dfxtp_1
Xlorder clk_ctl order_ok 0 0 vdd vdd order_sync sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set failed = 0

* DIVIDER, ENABLE AND HARMONIC CHECK AT ONE PERIOD OF DELAY
tran 20p 40n 0 20p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
set half = "$&half"
set supply = "$&vsup"
let tr1 = -1
let tr2 = -1
let tf1 = -1
meas tran tr1 when v(clk_ctl)=$half rise=2 td=2n
meas tran tr2 when v(clk_ctl)=$half rise=3 td=2n
meas tran tf1 when v(clk_ctl)=$half fall=1 td=tr1
if tr1 > 0 & tr2 > tr1 & tf1 > tr1
  let div_period_ns = (tr2 - tr1)*1e9
  let div_duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
  echo "div_period_ns = $&div_period_ns"
  echo "div_duty_pct = $&div_duty_pct"
else
  echo "error: divider output did not toggle"
  set failed = 1
end

let ten = -1
let tclk = -1
let tdis = -1
let toff = -1
meas tran ten when v(pd_en)=$half rise=1
meas tran tclk when v(ref_pd)=$half rise=2 td=3.15n
meas tran tdis when v(pd_en_a)=$half fall=1
meas tran toff when v(pd_en)=$half fall=1 td=10n
if ten > tclk & tclk > 0 & toff > tdis & tdis > 0
  let pd_en_delay_ps = (ten - tclk)*1e12
  let pd_en_clear_ps = (toff - tdis)*1e12
  echo "pd_en_delay_ps = $&pd_en_delay_ps"
  echo "pd_en_clear_ps = $&pd_en_clear_ps"
else
  echo "error: pd_en was not released on the second ref_pd edge or was not cleared"
  set failed = 1
end

meas tran order_t find v(order_ok) at=39.5n
let order_ok_t = order_t gt $half
echo "order_ok_t = $&order_ok_t"

* HARMONIC CHECK AT TWO PERIODS OF DELAY
* The runs below alter the sources instead of the parameters, because a reset expands
* the netlist and the kit models again, which costs about as much as a short run. The
* pulse lists repeat tper, tedge and tstart as numbers. The taps and the divider keep
* running in every run, because idle ones moved the window edges by a bisection step.
alter @vt2[pulse] = [ 0 $supply 1.3333n 50p 50p 0.78335n 1.6667n ]
alter @vt5[pulse] = [ 0 $supply -0.75n 50p 50p 0.78335n 1.6667n ]
tran 20p 6n 0 20p
meas tran order_2t find v(order_ok) at=5.5n
let order_ok_2t = order_2t gt $half
echo "order_ok_2t = $&order_ok_2t"
alter @vt2[pulse] = [ 0 $supply 0.9167n 50p 50p 0.78335n 1.6667n ]
alter @vt5[pulse] = [ 0 $supply -0.125n 50p 50p 0.78335n 1.6667n ]

* EARLY EDGE
* Each window edge is found by bisection over the skew, with one short run a step.
* Two runs first check that the bracket holds, else the edge is not printed. A flag
* is read before the second edges, because the first sample from the DC state already
* holds the steady-state decision. It gave the same edges as a read after the fourth
* edges, at tt and ss_cold.
set inside = 0
set outside = -400e-12
let delay = 0.5e-9 + $outside
alter @vfb[pulse] = [ 0 $supply $&delay 50p 50p 0.78335n 1.6667n ]
tran 20p 2.1n 0 20p
meas tran flag find v(early) at=2n
let bracket = flag gt $half
set bracket = "$&bracket"
alter @vfb[pulse] = [ 0 $supply 0.5n 50p 50p 0.78335n 1.6667n ]
tran 20p 2.1n 0 20p
meas tran flag find v(early) at=2n
let bracket = $bracket & (flag lt $half)
set bracket = "$&bracket"
if $bracket = 1
  repeat 8
    let mid = ($inside + $outside)/2
    set probe = "$&mid"
    let delay = 0.5e-9 + mid
    alter @vfb[pulse] = [ 0 $supply $&delay 50p 50p 0.78335n 1.6667n ]
    tran 20p 2.1n 0 20p
    meas tran flag find v(early) at=2n
    if flag > $half
      set outside = $probe
    else
      set inside = $probe
    end
  end
  let tau_early_ps = -1e12*($inside + $outside)/2
  echo "tau_early_ps = $&tau_early_ps"
else
  echo "error: early is not bracketed by skews of -400 and 0 ps"
  set failed = 1
end

* LATE EDGE
set inside = 0
set outside = 400e-12
let delay = 0.5e-9 + $outside
alter @vfb[pulse] = [ 0 $supply $&delay 50p 50p 0.78335n 1.6667n ]
tran 20p 2.1n 0 20p
meas tran flag find v(late) at=2n
let bracket = flag gt $half
set bracket = "$&bracket"
alter @vfb[pulse] = [ 0 $supply 0.5n 50p 50p 0.78335n 1.6667n ]
tran 20p 2.1n 0 20p
meas tran flag find v(late) at=2n
let bracket = $bracket & (flag lt $half)
set bracket = "$&bracket"
if $bracket = 1
  repeat 8
    let mid = ($inside + $outside)/2
    set probe = "$&mid"
    let delay = 0.5e-9 + mid
    alter @vfb[pulse] = [ 0 $supply $&delay 50p 50p 0.78335n 1.6667n ]
    tran 20p 2.1n 0 20p
    meas tran flag find v(late) at=2n
    if flag > $half
      set outside = $probe
    else
      set inside = $probe
    end
  end
  let tau_late_ps = 1e12*($inside + $outside)/2
  echo "tau_late_ps = $&tau_late_ps"
else
  echo "error: late is not bracketed by skews of 0 and 400 ps"
  set failed = 1
end

if $failed = 1
  echo "error: some clocks figures could not be measured"
end
.endc
.end
