kotlane model line alone, supply stepped with the reference stopped

.control
pre_osdi vcdl_line.osdi
.endc

.model line vcdl_line( vdd=1.8 supply=-0.6 supply_curve=2 supply_fast=0.5 supply_tau=0.6n)
vphase phase 0 0
vfreq freq 0 0
vvc vc 0 0.9
vband0 band0 0 0
vband1 band1 0 0
vsup vsup 0 pwl(0 1.8 10n 1.8 20n 1.71 30n 1.71 32n 1.8)
vdtemp dtemp 0 0
nline phase freq vc band0 band1 vsup dtemp n0 tap2 tap5 n8 delay phase8 line
.tran 0.2n 40n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata line.txt v(delay) v(vsup)
.endc
.end
