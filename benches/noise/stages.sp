kotlane noise: drain current noise into each switching node at its crossing

.include spice/vcdl_cell.spice

* SUPPLY, BIAS LINES AND BAND
* Every voltage is the one that the running line shows as the node crosses vdd/2.
.param bias_vcn=0
.param bias_vcp=0
.param bias_vbn=0
.param bias_vbp=0
.param code=0
.param cell_mid_in=0
.param cell_out_in=0
.param cell_out_drive=0
.param tap_mid1_in=0
.param tap_mid2_in=0
.param tap_mid2_drive=0
.param tap_mid3_in=0
.param tap_mid3_drive=0
.param tap_out_in=0
.param tap_out_drive=0
.param rx_mid_in=0
.param rx_out_in=0
.param rx_out_drive=0
Vsup vdd 0 {vdd}
Vhalf half 0 {vdd / 2}
Vcn vcn 0 {bias_vcn}
Vcp vcp 0 {bias_vcp}
Vbn vbn 0 {bias_vbn}
Vbp vbp 0 {bias_vbp}
Vbt1 bt1 0 {code >= 1 ? vdd : 0}
Vbt2 bt2 0 {code >= 2 ? vdd : 0}
Vbt3 bt3 0 {code >= 3 ? vdd : 0}

* STAGES
* Each copy holds the node before the stage at its crossing value and the stage's own
* node at vdd/2 through a sense source, whose current carries the stage's noise.
Xcell_mid cell_mid_in cell_mid_out vcn vcp vbn vbp bt1 bt2 bt3 vdd 0 vcdl_cell
Vcell_mid_in cell_mid_in 0 {cell_mid_in}
Vcell_mid xcell_mid.mid half 0

Xcell_out cell_out_in cell_out_out vcn vcp vbn vbp bt1 bt2 bt3 vdd 0 vcdl_cell
Vcell_out_in cell_out_in 0 {cell_out_in}
Vcell_out_drive xcell_out.mid 0 {cell_out_drive}
Vcell_out cell_out_out half 0

Xtap_mid1 tap_mid1_in tap_mid1_out vdd 0 tap_buf
Vtap_mid1_in tap_mid1_in 0 {tap_mid1_in}
Vtap_mid1 xtap_mid1.mid1 half 0

Xtap_mid2 tap_mid2_in tap_mid2_out vdd 0 tap_buf
Vtap_mid2_in tap_mid2_in 0 {tap_mid2_in}
Vtap_mid2_drive xtap_mid2.mid1 0 {tap_mid2_drive}
Vtap_mid2 xtap_mid2.mid2 half 0

Xtap_mid3 tap_mid3_in tap_mid3_out vdd 0 tap_buf
Vtap_mid3_in tap_mid3_in 0 {tap_mid3_in}
Vtap_mid3_drive xtap_mid3.mid2 0 {tap_mid3_drive}
Vtap_mid3 xtap_mid3.mid3 half 0

Xtap_out tap_out_in tap_out_out vdd 0 tap_buf
Vtap_out_in tap_out_in 0 {tap_out_in}
Vtap_out_drive xtap_out.mid3 0 {tap_out_drive}
Vtap_out tap_out_out half 0

Xrx_mid rx_mid_in rx_mid_out rx_mid_clk vdd 0 ref_rx
Vrx_mid_in rx_mid_in 0 {rx_mid_in}
Vrx_mid xrx_mid.line_b half 0

Xrx_out rx_out_in rx_out_out rx_out_clk vdd 0 ref_rx
Vrx_out_in rx_out_in 0 {rx_out_in}
Vrx_out_drive xrx_out.line_b 0 {rx_out_drive}
Vrx_out rx_out_out half 0

* SENSE SUM
* Each stage's devices reach only its own sense source, so the device spectra of the sum
* split by stage.
Hcell_mid s1 0 Vcell_mid 1
Hcell_out s2 s1 Vcell_out 1
Htap_mid1 s3 s2 Vtap_mid1 1
Htap_mid2 s4 s3 Vtap_mid2 1
Htap_mid3 s5 s4 Vtap_mid3 1
Htap_out s6 s5 Vtap_out 1
Hrx_mid s7 s6 Vrx_mid 1
Hrx_out sense s7 Vrx_out 1
Vinput input 0 dc 0 ac 1
Rinput input 0 1k

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
set numdgt=10
noise v(sense) vinput dec 10 1k 10g 1
setplot noise1
wrdata stages.txt all
.endc
.end
