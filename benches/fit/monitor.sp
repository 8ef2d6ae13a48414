kotlane fit: monitor trip points

* Blocks that the sign-off netlist does not carry come from their schematics.
.include spice/vc_mon.spice
.include spice/cgm_bias.spice

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Xbias icp iugb imon vdd 0 cgm_bias
XDcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDugb iugb iugb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROL VOLTAGE
* vc rises from 0.45 to 1.45 V and falls back at 65 mV/us through 10 kOhm into the loop
* capacitor, which gives the trips. For the comparators' delays the fit has the control
* block run vc from 0.3 to 1.65 V and back at 4 mV/ns, as in a search.
Vvc vsrc 0 pwl(0 0.45 0.2u 0.45 15.585u 1.45 30.97u 0.45)
Rvc vsrc vc 10k
XCvc vc 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* MONITOR AND FLAG LOADS
* The fit writes this instance, one synchroniser flop on each flag and the saved
* vectors from the monitor's own port list.
Xmon vc vc_low vc_high vc_in_low vc_in_high imon vdd 0 vc_mon

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
set search_slew = 0
save vc vc_low vc_high vc_in_low vc_in_high
tran 5n 30.97u 0 5n
wrdata monitor.txt v(vc) v(vc_low) v(vc_high) v(vc_in_low) v(vc_in_high)

* SEARCH SLEW
if $search_slew = 1
  destroy all
  alter @vvc[pwl] = [ 0 0.3 20n 0.3 357.5n 1.65 695n 0.3 735n 0.3 ]
  tran 0.5n 735n 0 0.5n
  wrdata monitor_fast.txt v(vc) v(vc_low) v(vc_high) v(vc_in_low) v(vc_in_high)
end
.endc
.end
