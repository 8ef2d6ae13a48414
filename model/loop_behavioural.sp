kotlane behavioural loop at 600 MHz

.param vdd=1.8
.param fref=600e6
.param tref={1/fref}
.param kline=1.17e-9
.param vlock=0.95
.param icp=70e-6
.param cfilt=1p
.param treset=200p
.param vpreset=1.15

* REFERENCE PHASE RAMP
vtheta theta 0 pwl(0 0 1 {fref})

* LINE: delay falls as vc rises
bdelay dline 0 v={tref - kline*(v(vc) - vlock)}
bref ref_a 0 v={vdd/2*(1 + tanh(20*sin(2*pi*v(theta))))}
bfb fb_a 0 v={vdd/2*(1 + tanh(20*sin(2*pi*(v(theta) - v(dline)*fref))))}

* DETECTOR
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay={treset} fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
aref [ref_a fb_a en_a] [ref_d fb_d en_d] adc
aone one_d pullup1
.model pullup1 d_pullup(load=0)
aenb en_d enb_d inv
aup one_d ref_d zero_d rst_d up_d upb_d dff
adn one_d fb_d zero_d rst_d dn_d dnb_d dff
azero zero_d pulldown0
.model pulldown0 d_pulldown(load=0)
aand [up_d dn_d] both_d and2
aor [both_d enb_d] rst_d or2
aout [up_d dn_d] [up dn] dac

* RELEASE
ven en_a 0 pulse(0 {vdd} {20.5*tref} 10p 10p 1 2)

* PUMP AND FILTER
bpump 0 vc i={icp*(v(up) - v(dn))/vdd}
cf vc 0 {cfilt}
.ic v(vc)={vpreset}

.tran {tref/200} {240*tref} uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref_a) v(fb_a) v(vc) v(up) v(dn)
.endc
.end
