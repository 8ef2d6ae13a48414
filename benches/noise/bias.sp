kotlane noise: line bias noise as line delay, with the idle line as its load

.include spice/vcdl.spice

* SUPPLY AND CONTROLS
* vc is held by a quiet source, so only the bias's own devices move its outputs.
.param control=0
.param code=0
.param gain_vcn=0
.param gain_vcp=0
.param gain_vbn=0
.param gain_vbp=0
Vsup vdd 0 {vdd}
Vvc vc 0 {control}
Vband0 band0 0 {vdd * (code - 2 * floor(code / 2))}
Vband1 band1 0 {vdd * floor(code / 2)}

* LINE AND BIAS
* The reference is held low, so the starving gates load the bias as between edges.
Vref ref 0 0
Rref ref ref_r 100
Xdrv ref_r 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4
Xrx ref_in line_in clk_ref vdd 0 ref_rx
Xbias vc vcn vcp vbn vbp vdd 0 vcdl_bias
Xline line_in n0 n1 n2 n3 n4 n5 n6 n7 n8 vcn vcp vbn vbp band0 band1 vdd 0 vcdl

* LINE DELAY
* Each bias line's voltage times the line's delay per volt on it, summed in picoseconds.
Edcn d1 0 vcn 0 {gain_vcn}
Edcp d2 d1 vcp 0 {gain_vcp}
Edbn d3 d2 vbn 0 {gain_vbn}
Edbp delay d3 vbp 0 {gain_vbp}
Vinput input 0 dc 0 ac 1
Rinput input 0 1k

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
set numdgt=10
noise v(delay) vinput dec 10 1k 10g 1
setplot noise1
wrdata bias.txt all
.endc
.end
