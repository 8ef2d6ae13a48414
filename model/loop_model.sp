kotlane loop model

.control
pre_osdi vcdl_line.osdi
pre_osdi phase_clock.osdi
.endc

.param vdd=0
.param cap_f=0
.param park_tau=0
.param detector_delay=0
.param detector_skew=0
.param pulse=0
.param window_early=0
.param window_late=0
.param trip_low=0
.param trip_low_release=0
.param trip_high=0
.param trip_high_release=0
.param trip_in_low=0
.param trip_in_low_release=0
.param trip_in_high=0
.param trip_in_high_release=0
.param delay_low=0
.param delay_low_release=0
.param delay_high=0
.param delay_high_release=0
.param delay_in_low=0
.param delay_in_low_release=0
.param delay_in_high=0
.param delay_in_high_release=0
.param vc_start=0
.param hold_rate=0
.param tstep=0
.param tstop=0

* Written for each run: the reference and supply, the band tables and pump currents,
* and either the control logic or fixed control pins.
.include stimulus.sp
.include tables.sp
.include controls.sp

* DIGITAL TIMING
* Every delay is set. The flops, gates and bridges of the loop take 1 ps, so the fitted
* figures below carry the timing. The enable flops release the detector 320 ps after a
* ref_pd edge, as the sampler's kit flops do at tt (release_delay row), so that a feedback
* edge up to that late is not taken as the first event.
.param gate=1p
.param release=320p
.model clock_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={gate} fall_delay={gate})
.model detector_input d_buffer(rise_delay={detector_delay - 3*gate} fall_delay={detector_delay - 3*gate})
.model feedback_input d_buffer(rise_delay={detector_delay + detector_skew - 3*gate}
+ fall_delay={detector_delay + detector_skew - 3*gate})
.model enable_input d_buffer(rise_delay={detector_delay - 3*gate} fall_delay={gate})
.model flop d_dff(clk_delay={gate} set_delay={gate} reset_delay={gate} rise_delay={gate} fall_delay={gate} ic=0)
.model enable_flop d_dff(clk_delay={release - 2*gate} set_delay={gate} reset_delay={gate} rise_delay={gate}
+ fall_delay={gate} ic=0)
.model reset_and d_and(rise_delay={pulse - 3*gate} fall_delay={gate})
.model gate_or d_or(rise_delay={gate} fall_delay={gate})
.model gate_and d_and(rise_delay={gate} fall_delay={gate})
.model early_delay d_buffer(rise_delay={window_early} fall_delay={window_early})
.model late_delay d_buffer(rise_delay={window_late} fall_delay={window_late})
.model divide8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={gate} fall_delay={gate})
.model switch_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.01p t_fall=0.01p)
.model monitor_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
.model tie_high d_pullup(load=0)
.model tie_low d_pulldown(load=0)
aone one tie_high
azero zero tie_low

* REFERENCE AND LINE
nref theta_ref freq_ref ref_pd reference_clock
nline theta_line freq_line vc band0 band1 vsup dtemp n0 tap2 tap5 n8 delay phase8 line
aclocks [ref_pd n8 tap2 tap5] [ref_d fb_d tap2_d tap5_d] clock_adc

* DETECTOR
* The reset pulse is the AND delay plus the OR and flop reset, as the fitted pulse at
* zero skew. The enable holds both flops in reset.
* The feedback input's delay differs by the skew that puts the zero of the charge per cycle
* at the transistors' offset, which the DC currents alone leave some picoseconds short.
* The detector delay sits ahead of the flops, and the enable's release is delayed as much,
* so that a reference edge that meets the enable's clear is dropped. A d_dff acts on its
* reset only when the reset changes, so an output still in its clock delay at the clear
* landed after it and held the flop set through the whole park.
adelay_ref ref_d ref_late detector_input
adelay_fb fb_d fb_late feedback_input
adelay_en pd_en pd_en_late enable_input
aup one ref_late NULL reset up NULL flop
adn one fb_late NULL reset dn NULL flop
aboth [up dn] both reset_and
areset [both ~pd_en_late] reset gate_or
apump_in [up dn] [up_a dn_a] switch_dac

* PUMP SHAPE
* One flop alone set carries the chord's current, and the first reach of it the near slope's.
* The reach models come with the tables.
aup_only [up ~dn] up_only gate_and
adn_only [dn ~up] dn_only gate_and
aup_reach up_only up_reached reach_up
adn_reach dn_only dn_reached reach_dn
aup_near [up_only ~up_reached] up_near gate_and
adn_near [dn_only ~dn_reached] dn_near gate_and
ashape_in [up_only dn_only up_near dn_near] [up_only_a dn_only_a up_near_a dn_near_a] switch_dac

* LOOP CAPACITOR AND PARK
* The pump (bpump) comes with the tables, its up and down currents against vc.
cloop vc 0 {cap_f}
bpark 0 vc i={cap_f/park_tau*(v(vsup) - v(vc))*v(park_a)}

* MONITOR
* Each flag is set past its trip and cleared past its release, one bridge for each. The
* bridge's edge that moves its flag carries the comparator's delay at a search's slew, some
* 15 to 30 ns, and its other edge the gate delay, so that set and clear never overlap.
.model above_low adc_bridge(in_low={trip_low - 1u} in_high={trip_low} rise_delay={gate}
+ fall_delay={delay_low})
.model above_low_release adc_bridge(in_low={trip_low_release - 1u} in_high={trip_low_release}
+ rise_delay={delay_low_release} fall_delay={gate})
.model above_high adc_bridge(in_low={trip_high - 1u} in_high={trip_high} rise_delay={delay_high}
+ fall_delay={gate})
.model above_high_release adc_bridge(in_low={trip_high_release - 1u} in_high={trip_high_release}
+ rise_delay={gate} fall_delay={delay_high_release})
.model above_in_low adc_bridge(in_low={trip_in_low - 1u} in_high={trip_in_low} rise_delay={gate}
+ fall_delay={delay_in_low})
.model above_in_low_release adc_bridge(in_low={trip_in_low_release - 1u} in_high={trip_in_low_release}
+ rise_delay={delay_in_low_release} fall_delay={gate})
.model above_in_high adc_bridge(in_low={trip_in_high - 1u} in_high={trip_in_high} rise_delay={delay_in_high}
+ fall_delay={gate})
.model above_in_high_release adc_bridge(in_low={trip_in_high_release - 1u} in_high={trip_in_high_release}
+ rise_delay={gate} fall_delay={delay_in_high_release})
* The trips move in proportion to supply (0.949 to 0.951 of each trip at 0.95 vdd at tt),
* so the comparators see vc scaled to the fitted supply.
bseen vc_seen 0 v={v(vc)*vdd/v(vsup)}
acmp1 [vc_seen] [low_trip] above_low
acmp2 [vc_seen] [low_clear] above_low_release
acmp3 [vc_seen] [high_trip] above_high
acmp4 [vc_seen] [high_clear] above_high_release
acmp5 [vc_seen] [in_low_trip] above_in_low
acmp6 [vc_seen] [in_low_clear] above_in_low_release
acmp7 [vc_seen] [in_high_trip] above_in_high
acmp8 [vc_seen] [in_high_clear] above_in_high_release
aflag1 zero zero ~low_trip low_clear vc_low NULL flop
aflag2 zero zero high_trip ~high_clear vc_high NULL flop
aflag3 zero zero ~in_low_trip in_low_clear vc_in_low NULL flop
aflag4 zero zero in_high_trip ~in_high_clear vc_in_high NULL flop

* WINDOW SAMPLER AND HARMONIC CHECK
afb_window fb_d fb_delayed early_delay
aref_window ref_d ref_delayed late_delay
aearly fb_delayed ref_d NULL NULL early NULL flop
alate ref_delayed fb_d NULL NULL late NULL flop
ah2 tap2_d ref_d NULL NULL h2 NULL flop
ah5 tap5_d ref_d NULL NULL h5 NULL flop
aorder [~h2 h5] order_ok gate_and

* DETECTOR ENABLE
* Released through two ref_pd edges, cleared at once
aen1 one ref_d NULL ~pd_en_a enable_meta NULL flop
aen2 enable_meta ref_d NULL ~pd_en_a pd_en NULL enable_flop

* CONTROL CLOCK
adiv ref_d clk_ctl divide8

* RECORDED FLAGS
amonitor [pd_en early late order_ok vc_low vc_high vc_in_low vc_in_high lock fail]
+ [pd_en_m early_m late_m order_ok_m vc_low_m vc_high_m vc_in_low_m vc_in_high_m lock_m fail_m] monitor_dac

* HELD LOCK COUNT
* held rises by hold_rate a second while lock is asserted and drains within a few ns when
* lock drops. The run stops once held passes 1, after a set count of held control cycles.
* With hold_rate 0 it runs to tstop.
bheld 0 held i={v(lock_m) > 0.5 ? hold_rate : -1e9*v(held)}
cheld held 0 1

.ic v(vc)={vc_start}
.options interp
.tran {tstep} {tstop}

.control
set num_threads=1
stop when v(held) > 1
run
set wr_singlescale
set wr_vecnames
wrdata model.txt v(theta_ref) v(phase8) v(delay) v(vc) v(band0) v(band1) v(park_a) v(pd_en_m) v(early_m)
+ v(late_m) v(order_ok_m) v(vc_low_m) v(vc_high_m) v(vc_in_low_m) v(vc_in_high_m) v(lock_m) v(fail_m) v(rdata)
+ v(held)
.endc
.end
