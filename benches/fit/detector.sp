kotlane fit: detector reset pulse and delay at zero skew

* SUPPLY AND CLOCKS
* Each detector input carries the three buffer inputs of the sampler, as in the top.
.param tper = 1.6667n
.param tedge = 50p
.param tstart = 0.5n
Vsup vdd 0 {vdd}
Ven en_hi 0 {vdd}
Vr sr 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf sf 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Rr sr gr 100
Rf sf gf 100
Xbr gr 0 0 vdd vdd cr sky130_fd_sc_hd__clkbuf_4
Xbf gf 0 0 vdd vdd cf sky130_fd_sc_hd__clkbuf_4
Xpr cr ref vdd 0 pd_buf
Xpf cf fb vdd 0 pd_buf
Xsr1 ref 0 0 vdd vdd sr1 sky130_fd_sc_hd__clkbuf_1
Xsr2 ref 0 0 vdd vdd sr2 sky130_fd_sc_hd__clkbuf_1
Xsr3 ref 0 0 vdd vdd sr3 sky130_fd_sc_hd__clkbuf_1
Xsf1 fb 0 0 vdd vdd sf1 sky130_fd_sc_hd__clkbuf_1
Xsf2 fb 0 0 vdd vdd sf2 sky130_fd_sc_hd__clkbuf_1
Xsf3 fb 0 0 vdd vdd sf3 sky130_fd_sc_hd__clkbuf_1

* DETECTOR AND PUMP INPUTS
Xpfd ref fb en_hi up dn vdd 0 pfd
Xlu up 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
Xld dn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
Cwu up 0 2f
Cwd dn 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save ref fb up dn
tran 2p 7n 0 2p
wrdata detector.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
