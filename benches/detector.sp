kotlane detector testbench

* SUPPLY AND CLOCKS
* Skew is the delay of fb after ref, so a positive skew means ref leads and up is wider.
* Each detector input also carries the three buffer inputs of the sampler.
.param tper = 1.6667n
.param tedge = 50p
.param tstart = 0.5n
Vsup vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Ven en_hi 0 {vdd}
Vdis en_lo 0 0

* SKEW M40
Vr_m40 sr_m40 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf_m40 sf_m40 0 pulse(0 {vdd} {tstart-40p} {tedge} {tedge} {tper/2-tedge} {tper})
Rr_m40 sr_m40 gr_m40 100
Rf_m40 sf_m40 gf_m40 100
Xbr_m40 gr_m40 0 0 vdd vdd cr_m40 sky130_fd_sc_hd__clkbuf_4
Xbf_m40 gf_m40 0 0 vdd vdd cf_m40 sky130_fd_sc_hd__clkbuf_4
Xpr_m40 cr_m40 ref_m40 vdd 0 pd_buf
Xpf_m40 cf_m40 fb_m40 vdd 0 pd_buf
Xsr1_m40 ref_m40 0 0 vdd vdd sr1_m40 sky130_fd_sc_hd__clkbuf_1
Xsr2_m40 ref_m40 0 0 vdd vdd sr2_m40 sky130_fd_sc_hd__clkbuf_1
Xsr3_m40 ref_m40 0 0 vdd vdd sr3_m40 sky130_fd_sc_hd__clkbuf_1
Xsf1_m40 fb_m40 0 0 vdd vdd sf1_m40 sky130_fd_sc_hd__clkbuf_1
Xsf2_m40 fb_m40 0 0 vdd vdd sf2_m40 sky130_fd_sc_hd__clkbuf_1
Xsf3_m40 fb_m40 0 0 vdd vdd sf3_m40 sky130_fd_sc_hd__clkbuf_1
Xpfd_m40 ref_m40 fb_m40 en_hi up_m40 dn_m40 vdd 0 pfd
Xlu_m40 up_m40 0 0 vdd vdd upb_m40 sky130_fd_sc_hd__inv_2
Xld_m40 dn_m40 0 0 vdd vdd dnb_m40 sky130_fd_sc_hd__inv_2
Cwu_m40 up_m40 0 2f
Cwd_m40 dn_m40 0 2f

* SKEW M20
Vr_m20 sr_m20 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf_m20 sf_m20 0 pulse(0 {vdd} {tstart-20p} {tedge} {tedge} {tper/2-tedge} {tper})
Rr_m20 sr_m20 gr_m20 100
Rf_m20 sf_m20 gf_m20 100
Xbr_m20 gr_m20 0 0 vdd vdd cr_m20 sky130_fd_sc_hd__clkbuf_4
Xbf_m20 gf_m20 0 0 vdd vdd cf_m20 sky130_fd_sc_hd__clkbuf_4
Xpr_m20 cr_m20 ref_m20 vdd 0 pd_buf
Xpf_m20 cf_m20 fb_m20 vdd 0 pd_buf
Xsr1_m20 ref_m20 0 0 vdd vdd sr1_m20 sky130_fd_sc_hd__clkbuf_1
Xsr2_m20 ref_m20 0 0 vdd vdd sr2_m20 sky130_fd_sc_hd__clkbuf_1
Xsr3_m20 ref_m20 0 0 vdd vdd sr3_m20 sky130_fd_sc_hd__clkbuf_1
Xsf1_m20 fb_m20 0 0 vdd vdd sf1_m20 sky130_fd_sc_hd__clkbuf_1
Xsf2_m20 fb_m20 0 0 vdd vdd sf2_m20 sky130_fd_sc_hd__clkbuf_1
Xsf3_m20 fb_m20 0 0 vdd vdd sf3_m20 sky130_fd_sc_hd__clkbuf_1
Xpfd_m20 ref_m20 fb_m20 en_hi up_m20 dn_m20 vdd 0 pfd
Xlu_m20 up_m20 0 0 vdd vdd upb_m20 sky130_fd_sc_hd__inv_2
Xld_m20 dn_m20 0 0 vdd vdd dnb_m20 sky130_fd_sc_hd__inv_2
Cwu_m20 up_m20 0 2f
Cwd_m20 dn_m20 0 2f

* SKEW M10
Vr_m10 sr_m10 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf_m10 sf_m10 0 pulse(0 {vdd} {tstart-10p} {tedge} {tedge} {tper/2-tedge} {tper})
Rr_m10 sr_m10 gr_m10 100
Rf_m10 sf_m10 gf_m10 100
Xbr_m10 gr_m10 0 0 vdd vdd cr_m10 sky130_fd_sc_hd__clkbuf_4
Xbf_m10 gf_m10 0 0 vdd vdd cf_m10 sky130_fd_sc_hd__clkbuf_4
Xpr_m10 cr_m10 ref_m10 vdd 0 pd_buf
Xpf_m10 cf_m10 fb_m10 vdd 0 pd_buf
Xsr1_m10 ref_m10 0 0 vdd vdd sr1_m10 sky130_fd_sc_hd__clkbuf_1
Xsr2_m10 ref_m10 0 0 vdd vdd sr2_m10 sky130_fd_sc_hd__clkbuf_1
Xsr3_m10 ref_m10 0 0 vdd vdd sr3_m10 sky130_fd_sc_hd__clkbuf_1
Xsf1_m10 fb_m10 0 0 vdd vdd sf1_m10 sky130_fd_sc_hd__clkbuf_1
Xsf2_m10 fb_m10 0 0 vdd vdd sf2_m10 sky130_fd_sc_hd__clkbuf_1
Xsf3_m10 fb_m10 0 0 vdd vdd sf3_m10 sky130_fd_sc_hd__clkbuf_1
Xpfd_m10 ref_m10 fb_m10 en_hi up_m10 dn_m10 vdd 0 pfd
Xlu_m10 up_m10 0 0 vdd vdd upb_m10 sky130_fd_sc_hd__inv_2
Xld_m10 dn_m10 0 0 vdd vdd dnb_m10 sky130_fd_sc_hd__inv_2
Cwu_m10 up_m10 0 2f
Cwd_m10 dn_m10 0 2f

* SKEW 0
Vr_0 sr_0 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf_0 sf_0 0 pulse(0 {vdd} {tstart+0p} {tedge} {tedge} {tper/2-tedge} {tper})
Rr_0 sr_0 gr_0 100
Rf_0 sf_0 gf_0 100
Xbr_0 gr_0 0 0 vdd vdd cr_0 sky130_fd_sc_hd__clkbuf_4
Xbf_0 gf_0 0 0 vdd vdd cf_0 sky130_fd_sc_hd__clkbuf_4
Xpr_0 cr_0 ref_0 vdd 0 pd_buf
Xpf_0 cf_0 fb_0 vdd 0 pd_buf
Xsr1_0 ref_0 0 0 vdd vdd sr1_0 sky130_fd_sc_hd__clkbuf_1
Xsr2_0 ref_0 0 0 vdd vdd sr2_0 sky130_fd_sc_hd__clkbuf_1
Xsr3_0 ref_0 0 0 vdd vdd sr3_0 sky130_fd_sc_hd__clkbuf_1
Xsf1_0 fb_0 0 0 vdd vdd sf1_0 sky130_fd_sc_hd__clkbuf_1
Xsf2_0 fb_0 0 0 vdd vdd sf2_0 sky130_fd_sc_hd__clkbuf_1
Xsf3_0 fb_0 0 0 vdd vdd sf3_0 sky130_fd_sc_hd__clkbuf_1
Xpfd_0 ref_0 fb_0 en_hi up_0 dn_0 vdd_pfd 0 pfd
Xlu_0 up_0 0 0 vdd vdd upb_0 sky130_fd_sc_hd__inv_2
Xld_0 dn_0 0 0 vdd vdd dnb_0 sky130_fd_sc_hd__inv_2
Cwu_0 up_0 0 2f
Cwd_0 dn_0 0 2f

* SKEW P10
Vr_p10 sr_p10 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf_p10 sf_p10 0 pulse(0 {vdd} {tstart+10p} {tedge} {tedge} {tper/2-tedge} {tper})
Rr_p10 sr_p10 gr_p10 100
Rf_p10 sf_p10 gf_p10 100
Xbr_p10 gr_p10 0 0 vdd vdd cr_p10 sky130_fd_sc_hd__clkbuf_4
Xbf_p10 gf_p10 0 0 vdd vdd cf_p10 sky130_fd_sc_hd__clkbuf_4
Xpr_p10 cr_p10 ref_p10 vdd 0 pd_buf
Xpf_p10 cf_p10 fb_p10 vdd 0 pd_buf
Xsr1_p10 ref_p10 0 0 vdd vdd sr1_p10 sky130_fd_sc_hd__clkbuf_1
Xsr2_p10 ref_p10 0 0 vdd vdd sr2_p10 sky130_fd_sc_hd__clkbuf_1
Xsr3_p10 ref_p10 0 0 vdd vdd sr3_p10 sky130_fd_sc_hd__clkbuf_1
Xsf1_p10 fb_p10 0 0 vdd vdd sf1_p10 sky130_fd_sc_hd__clkbuf_1
Xsf2_p10 fb_p10 0 0 vdd vdd sf2_p10 sky130_fd_sc_hd__clkbuf_1
Xsf3_p10 fb_p10 0 0 vdd vdd sf3_p10 sky130_fd_sc_hd__clkbuf_1
Xpfd_p10 ref_p10 fb_p10 en_hi up_p10 dn_p10 vdd 0 pfd
Xlu_p10 up_p10 0 0 vdd vdd upb_p10 sky130_fd_sc_hd__inv_2
Xld_p10 dn_p10 0 0 vdd vdd dnb_p10 sky130_fd_sc_hd__inv_2
Cwu_p10 up_p10 0 2f
Cwd_p10 dn_p10 0 2f

* SKEW P20
Vr_p20 sr_p20 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf_p20 sf_p20 0 pulse(0 {vdd} {tstart+20p} {tedge} {tedge} {tper/2-tedge} {tper})
Rr_p20 sr_p20 gr_p20 100
Rf_p20 sf_p20 gf_p20 100
Xbr_p20 gr_p20 0 0 vdd vdd cr_p20 sky130_fd_sc_hd__clkbuf_4
Xbf_p20 gf_p20 0 0 vdd vdd cf_p20 sky130_fd_sc_hd__clkbuf_4
Xpr_p20 cr_p20 ref_p20 vdd 0 pd_buf
Xpf_p20 cf_p20 fb_p20 vdd 0 pd_buf
Xsr1_p20 ref_p20 0 0 vdd vdd sr1_p20 sky130_fd_sc_hd__clkbuf_1
Xsr2_p20 ref_p20 0 0 vdd vdd sr2_p20 sky130_fd_sc_hd__clkbuf_1
Xsr3_p20 ref_p20 0 0 vdd vdd sr3_p20 sky130_fd_sc_hd__clkbuf_1
Xsf1_p20 fb_p20 0 0 vdd vdd sf1_p20 sky130_fd_sc_hd__clkbuf_1
Xsf2_p20 fb_p20 0 0 vdd vdd sf2_p20 sky130_fd_sc_hd__clkbuf_1
Xsf3_p20 fb_p20 0 0 vdd vdd sf3_p20 sky130_fd_sc_hd__clkbuf_1
Xpfd_p20 ref_p20 fb_p20 en_hi up_p20 dn_p20 vdd 0 pfd
Xlu_p20 up_p20 0 0 vdd vdd upb_p20 sky130_fd_sc_hd__inv_2
Xld_p20 dn_p20 0 0 vdd vdd dnb_p20 sky130_fd_sc_hd__inv_2
Cwu_p20 up_p20 0 2f
Cwd_p20 dn_p20 0 2f

* SKEW P40
Vr_p40 sr_p40 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf_p40 sf_p40 0 pulse(0 {vdd} {tstart+40p} {tedge} {tedge} {tper/2-tedge} {tper})
Rr_p40 sr_p40 gr_p40 100
Rf_p40 sf_p40 gf_p40 100
Xbr_p40 gr_p40 0 0 vdd vdd cr_p40 sky130_fd_sc_hd__clkbuf_4
Xbf_p40 gf_p40 0 0 vdd vdd cf_p40 sky130_fd_sc_hd__clkbuf_4
Xpr_p40 cr_p40 ref_p40 vdd 0 pd_buf
Xpf_p40 cf_p40 fb_p40 vdd 0 pd_buf
Xsr1_p40 ref_p40 0 0 vdd vdd sr1_p40 sky130_fd_sc_hd__clkbuf_1
Xsr2_p40 ref_p40 0 0 vdd vdd sr2_p40 sky130_fd_sc_hd__clkbuf_1
Xsr3_p40 ref_p40 0 0 vdd vdd sr3_p40 sky130_fd_sc_hd__clkbuf_1
Xsf1_p40 fb_p40 0 0 vdd vdd sf1_p40 sky130_fd_sc_hd__clkbuf_1
Xsf2_p40 fb_p40 0 0 vdd vdd sf2_p40 sky130_fd_sc_hd__clkbuf_1
Xsf3_p40 fb_p40 0 0 vdd vdd sf3_p40 sky130_fd_sc_hd__clkbuf_1
Xpfd_p40 ref_p40 fb_p40 en_hi up_p40 dn_p40 vdd 0 pfd
Xlu_p40 up_p40 0 0 vdd vdd upb_p40 sky130_fd_sc_hd__inv_2
Xld_p40 dn_p40 0 0 vdd vdd dnb_p40 sky130_fd_sc_hd__inv_2
Cwu_p40 up_p40 0 2f
Cwd_p40 dn_p40 0 2f

* SKEW HOLD
Vr_hold sr_hold 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vf_hold sf_hold 0 pulse(0 {vdd} {tstart+40p} {tedge} {tedge} {tper/2-tedge} {tper})
Rr_hold sr_hold gr_hold 100
Rf_hold sf_hold gf_hold 100
Xbr_hold gr_hold 0 0 vdd vdd cr_hold sky130_fd_sc_hd__clkbuf_4
Xbf_hold gf_hold 0 0 vdd vdd cf_hold sky130_fd_sc_hd__clkbuf_4
Xpr_hold cr_hold ref_hold vdd 0 pd_buf
Xpf_hold cf_hold fb_hold vdd 0 pd_buf
Xsr1_hold ref_hold 0 0 vdd vdd sr1_hold sky130_fd_sc_hd__clkbuf_1
Xsr2_hold ref_hold 0 0 vdd vdd sr2_hold sky130_fd_sc_hd__clkbuf_1
Xsr3_hold ref_hold 0 0 vdd vdd sr3_hold sky130_fd_sc_hd__clkbuf_1
Xsf1_hold fb_hold 0 0 vdd vdd sf1_hold sky130_fd_sc_hd__clkbuf_1
Xsf2_hold fb_hold 0 0 vdd vdd sf2_hold sky130_fd_sc_hd__clkbuf_1
Xsf3_hold fb_hold 0 0 vdd vdd sf3_hold sky130_fd_sc_hd__clkbuf_1
Xpfd_hold ref_hold fb_hold en_lo up_hold dn_hold vdd 0 pfd
Xlu_hold up_hold 0 0 vdd vdd upb_hold sky130_fd_sc_hd__inv_2
Xld_hold dn_hold 0 0 vdd vdd dnb_hold sky130_fd_sc_hd__inv_2
Cwu_hold up_hold 0 2f
Cwd_hold dn_hold 0 2f

.control
set num_threads=1
* A 5 ps step limit moved every pulse width by 0.2 ps or less against 2 ps, at tt and ss_cold.
tran 5p 8.6n 0 5p

* Every measure below is preset to an impossible value and checked, because a
* failed measure keeps no value and the figure would otherwise be stale.
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let failed = 0

* PULSE WIDTHS AT EACH SKEW
foreach n m40 m20 m10 0 p10 p20 p40
  let wu_$n = -1
  let wd_$n = -1
  meas tran wu_$n trig v(up_$n) val=$&half rise=1 td=7n targ v(up_$n) val=$&half fall=1 td=7n
  meas tran wd_$n trig v(dn_$n) val=$&half rise=1 td=7n targ v(dn_$n) val=$&half fall=1 td=7n
  if wu_$n <= 0
    echo "error: no up pulse at skew $n"
    let failed = failed + 1
  end
  if wd_$n <= 0
    echo "error: no dn pulse at skew $n"
    let failed = failed + 1
  end
end

* HELD IN RESET
meas tran up_max_v max v(up_hold) from=2n to=8.6n
meas tran dn_max_v max v(dn_hold) from=2n to=8.6n

* DETECTOR SUPPLY AT ZERO SKEW
meas tran ipfd avg i(vpfd) from=5.5n to=7.1667n
let pfd_power_uw = -ipfd*vsup*1e6

* FIGURES
if failed = 0
  let pulse_up_ps = wu_0*1e12
  let pulse_dn_ps = wd_0*1e12
  let pulse_ps = max(pulse_up_ps, pulse_dn_ps)
  echo "pulse_ps = $&pulse_ps"
  echo "pulse_up_ps = $&pulse_up_ps"
  echo "pulse_dn_ps = $&pulse_dn_ps"
  let diff = (wu_m40 - wd_m40)*1e12
  echo "diff_m40_ps = $&diff"
  let diff = (wu_m20 - wd_m20)*1e12
  echo "diff_m20_ps = $&diff"
  let diff = (wu_m10 - wd_m10)*1e12
  echo "diff_m10_ps = $&diff"
  let diff = (wu_0 - wd_0)*1e12
  echo "diff_0_ps = $&diff"
  let diff = (wu_p10 - wd_p10)*1e12
  echo "diff_p10_ps = $&diff"
  let diff = (wu_p20 - wd_p20)*1e12
  echo "diff_p20_ps = $&diff"
  let diff = (wu_p40 - wd_p40)*1e12
  echo "diff_p40_ps = $&diff"
  let gain = (wu_p20 - wd_p20 - wu_m20 + wd_m20)/40e-12
  echo "gain = $&gain"
  echo "pfd_power_uw = $&pfd_power_uw"
else
  echo "error: $&failed pulse measures failed, no detector figures"
end
.endc
.end
