kotlane fit: pump currents against vc with up or dn held on

* SUPPLY
Vsup vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* CONTROL VOLTAGE
* One source sets vc on both pumps, and a sense source in each branch reads its current.
Vvc vcs 0 0.9
Vmu vcs vcu 0
Vmd vcs vcd 0

* UP HELD
* Each pump has its own bias block, as in the top, so the current follows the corner.
Xbiasu ibcu ibgu ibmu vdd 0 cgm_bias
XMmonu ibmu ibmu 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rhu hi ghu 100
Rlu lo glu 100
Rku vdd gku 100
Xbhu ghu 0 0 vdd vdd upu sky130_fd_sc_hd__clkbuf_4
Xblu glu 0 0 vdd vdd dnu sky130_fd_sc_hd__clkbuf_4
Xbku gku 0 0 vdd vdd parku_b sky130_fd_sc_hd__clkbuf_4
Xcpu upu dnu vcu vdumu ibcu vdd 0 cp
Xugu vcu vdumu ibgu vdd 0 ugb
Xlfu vcu parku_b vdd 0 lf

* DN HELD
Xbiasd ibcd ibgd ibmd vdd 0 cgm_bias
XMmond ibmd ibmd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rld lo gld 100
Rhd hi ghd 100
Rkd vdd gkd 100
Xbld gld 0 0 vdd vdd upd sky130_fd_sc_hd__clkbuf_4
Xbhd ghd 0 0 vdd vdd dnd sky130_fd_sc_hd__clkbuf_4
Xbkd gkd 0 0 vdd vdd parkd_b sky130_fd_sc_hd__clkbuf_4
Xcpd upd dnd vcd vdumd ibcd vdd 0 cp
Xugd vcd vdumd ibgd vdd 0 ugb
Xlfd vcd parkd_b vdd 0 lf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
dc Vvc 0.4 1.5 0.1
let vc = v(vcs)
let up_a = -i(vmu)
let dn_a = i(vmd)
wrdata pump.txt vc up_a dn_a
.endc
.end
