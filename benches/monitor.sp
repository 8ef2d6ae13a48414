kotlane monitor bench: vc window comparators with hysteresis

* SUPPLIES
* The monitor has its own supply source, so its power is read apart from the reference.
Vsup vdd 0 {vdd}
Vmon vddm 0 {vdd}
Vlog vddl 0 {vdd}

* BIAS
Xbias icp iugb imon vdd 0 cgm_bias
XDcp icp icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump bias diode
XDugb iugb iugb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ buffer bias diode

* CONTROL VOLTAGE
* vc rises from 0.3 to 1.6 V and falls back, each way in 20 us, so the comparators' own
* delay moves the trip points by only a few mV. vc reaches the loop-filter capacitor through
* 10 kOhm, and an identical branch without the monitor shows the kickback.
Vvc vsrc 0 dc 0.95 ac 1 pwl(0 0.3 0.2u 0.3 20.2u 1.6 40.2u 0.3)
Rvc vsrc vc 10k
XCvc vc 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
Rref vsrc vcref 10k
XCref vcref 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
Vsense vc vcin 0

* MONITOR UNDER TEST
Xmon vcin vc_low vc_high vc_in_low vc_in_high imon vddm 0 vc_mon

* SYNCHRONISER INPUTS
Xfl 0 vc_low 0 0 vddl vddl ql sky130_fd_sc_hd__dfxtp_1
Xfh 0 vc_high 0 0 vddl vddl qh sky130_fd_sc_hd__dfxtp_1
Xfil 0 vc_in_low 0 0 vddl vddl qil sky130_fd_sc_hd__dfxtp_1
Xfih 0 vc_in_high 0 0 vddl vddl qih sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
tran 2n 40.4u 0 2n

* TRIP POINTS
meas tran vsupply find v(vdd) at=40u
let half = vsupply / 2
meas tran low_release when v(vc_low)=half fall=1
meas tran low_trip when v(vc_low)=half rise=1
meas tran high_trip when v(vc_high)=half rise=1
meas tran high_release when v(vc_high)=half fall=1
meas tran vlr find v(vc) at=low_release
meas tran vlt find v(vc) at=low_trip
meas tran vht find v(vc) at=high_trip
meas tran vhr find v(vc) at=high_release
meas tran in_low_release when v(vc_in_low)=half fall=1
meas tran in_low_trip when v(vc_in_low)=half rise=1
meas tran in_high_trip when v(vc_in_high)=half rise=1
meas tran in_high_release when v(vc_in_high)=half fall=1
meas tran vilr find v(vc) at=in_low_release
meas tran vilt find v(vc) at=in_low_trip
meas tran viht find v(vc) at=in_high_trip
meas tran vihr find v(vc) at=in_high_release
let low_hyst = (vlr - vlt) * 1e3
let high_hyst = (vht - vhr) * 1e3
let in_low_hyst = (vilr - vilt) * 1e3
let in_high_hyst = (viht - vihr) * 1e3

* CHATTER
* Each flag must switch exactly twice over the sweep.
let n = length(time)
let lowbit = v(vc_low) gt half
let highbit = v(vc_high) gt half
let low_edges = mean(abs(lowbit[1,n-1] - lowbit[0,n-2])) * (n - 1)
let high_edges = mean(abs(highbit[1,n-1] - highbit[0,n-2])) * (n - 1)
let inlowbit = v(vc_in_low) gt half
let inhighbit = v(vc_in_high) gt half
let in_low_edges = mean(abs(inlowbit[1,n-1] - inlowbit[0,n-2])) * (n - 1)
let in_high_edges = mean(abs(inhighbit[1,n-1] - inhighbit[0,n-2])) * (n - 1)

* KICKBACK
let kick = vecmax(abs(v(vc) - v(vcref))) * 1e6

* POWER
* Mid-window, vc about 0.95 V.
meas tran imon_avg avg i(vmon) from=9.7u to=10.7u
meas tran isup_avg avg i(vsup) from=9.7u to=10.7u
let mon_power = -imon_avg * vsupply * 1e6
let total_power = -(imon_avg + isup_avg) * vsupply * 1e6

echo "low_trip_v = $&vlt"
echo "low_release_v = $&vlr"
echo "high_trip_v = $&vht"
echo "high_release_v = $&vhr"
echo "in_low_trip_v = $&vilt"
echo "in_low_release_v = $&vilr"
echo "in_high_trip_v = $&viht"
echo "in_high_release_v = $&vihr"
echo "low_hyst_mv = $&low_hyst"
echo "high_hyst_mv = $&high_hyst"
echo "in_low_hyst_mv = $&in_low_hyst"
echo "in_high_hyst_mv = $&in_high_hyst"
echo "low_edges = $&low_edges"
echo "high_edges = $&high_edges"
echo "in_low_edges = $&in_low_edges"
echo "in_high_edges = $&in_high_edges"
echo "kickback_uv = $&kick"
echo "mon_power_uw = $&mon_power"
echo "bias_and_mon_power_uw = $&total_power"

* INPUT CAPACITANCE
* Small-signal admittance of the vc pin at 10 MHz, with vc held at each level. The largest
* value is taken over the window, the last level is the usual lock region, and vc = vdd is park.
set cmax = 0
set vpark = "$&vsupply"
foreach level 0.6 0.8 1.1 1.3 0.95
  alter vvc dc = $level
  ac lin 1 10meg 10meg
  let cin = imag(i(vsense) / v(vcin)) / (2 * pi * 10e6) * 1e15
  if cin gt $cmax
    set cmax = "$&cin"
  end
end
echo "vc_cin_ff = $&cin"
echo "vc_cin_max_ff = $cmax"
alter vvc dc = $vpark
ac lin 1 10meg 10meg
let cpark = imag(i(vsense) / v(vcin)) / (2 * pi * 10e6) * 1e15
echo "vc_cin_park_ff = $&cpark"
.endc

.end
