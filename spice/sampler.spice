.subckt sampler ref_pd fb_pd tap2 tap5 pd_en_a pd_en early late order_ok vdd vss

* CLOCK TAPS
* Both detector clocks carry the same three cell inputs, so the sampler adds no
* skew between the detector inputs. The spare feedback buffer is a load only.
XBRW ref_pd vss vss vdd vdd ref_win sky130_fd_sc_hd__clkbuf_1 $ window flop clock
XBFW fb_pd vss vss vdd vdd fb_win sky130_fd_sc_hd__clkbuf_1 $ window flop clock
XBRS ref_pd vss vss vdd vdd ref_smp sky130_fd_sc_hd__clkbuf_1 $ enable and harmonic flops, four clock pins
XBFS fb_pd vss vss vdd vdd fb_spare sky130_fd_sc_hd__clkbuf_1 $ balances the load of the enable and harmonic clock
cw_ref_win ref_win vss 1f $ wire estimate
cw_fb_win fb_win vss 1f $ wire estimate
cw_ref_smp ref_smp vss 2f $ wire estimate
cw_fb_spare fb_spare vss 0.5f $ wire estimate

* ENABLE RETIMING
* The asynchronous enable clears both flops at once and is released through two
* ref edges, so a metastable first stage has a whole cycle to settle.
XTIE vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1 $ tie cell for the constant data input
XEN1 ref_smp tie_hi pd_en_a vss vss vdd vdd en_meta sky130_fd_sc_hd__dfrtp_1 $ reset flop, clock to output under 0.4 ns at ff
XEN2 ref_smp en_meta pd_en_a vss vss vdd vdd pd_en sky130_fd_sc_hd__dfrtp_1 $ reset flop, clock to output under 0.4 ns at ff
cw_tie_hi tie_hi vss 0.5f $ wire estimate
cw_en_meta en_meta vss 1f $ wire estimate

* WINDOW DELAYS
XDR1 ref_pd vss vss vdd vdd ref_d1 sky130_fd_sc_hd__clkbuf_1 $ first half of the window delay
XDR2 ref_d1 vss vss vdd vdd ref_dly sky130_fd_sc_hd__clkbuf_1 $ second half of the window delay
XDF1 fb_pd vss vss vdd vdd fb_d1 sky130_fd_sc_hd__clkbuf_1 $ as the reference delay
XDF2 fb_d1 vss vss vdd vdd fb_dly sky130_fd_sc_hd__clkbuf_1 $ as the reference delay
cw_ref_d1 ref_d1 vss 0.5f $ wire estimate
cw_ref_dly ref_dly vss 1f $ wire estimate
cw_fb_d1 fb_d1 vss 0.5f $ wire estimate
cw_fb_dly fb_dly vss 1f $ wire estimate

* WINDOW FLOPS
XEARLY ref_win fb_dly vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1 $ reads 1 when fb leads by more than the window
XLATE fb_win ref_dly vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1 $ reads 1 when fb lags by more than the window

* HARMONIC CHECK
XH2 ref_smp tap2 vss vss vdd vdd h2 sky130_fd_sc_hd__dfxtp_1 $ reads 0 at one period of line delay
XH5 ref_smp tap5 vss vss vdd vdd h5 sky130_fd_sc_hd__dfxtp_1 $ reads 1 at one period of line delay
XORD h2 h5 vss vss vdd vdd order_ok sky130_fd_sc_hd__and2b_1 $ not h2 and h5
cw_h2 h2 vss 1f $ wire estimate
cw_h5 h5 vss 1f $ wire estimate

.ends sampler
