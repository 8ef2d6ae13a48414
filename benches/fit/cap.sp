kotlane fit: loop capacitor at the corner

* SUPPLY AND PARK
* The park switch is held open, as in a lock.
Vsup vdd 0 {vdd}
Rpk vdd gpk 100
Xbpk gpk 0 0 vdd vdd park_b sky130_fd_sc_hd__clkbuf_4

* FILTER
Vvc vc 0 dc 0.9 ac 1
Xlf vc park_b vdd 0 lf

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap = abs(imag(i(vvc))) / (2 * pi * 1e6)
echo "cap_f = $&cap"
.endc
.end
