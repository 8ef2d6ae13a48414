kotlane clock buffers at 600 MHz: tap_buf, pd_buf and ref_rx

.param period = {1/600e6}
.param edge = 50p

* SUPPLIES
* Every block under test has its own source, so its power is read alone.
Vaux aux 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vtap vdd_tap 0 {vdd}
Vtap_idle vdd_tap_idle 0 {vdd}
Vpd vdd_pd 0 {vdd}
Vpd_idle vdd_pd_idle 0 {vdd}
Vcin vdd_cin 0 {vdd}

* REFERENCE SOURCE
Vclk clk_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk_pad 100
Xpad clk_pad 0 0 aux aux rx_in sky130_fd_sc_hd__clkbuf_4

* RECEIVER
Xrx rx_in rx_out rx_div vdd_rx 0 ref_rx
Cdummy rx_out 0 20f
Xdummy rx_out 0 0 aux aux dummy_out sky130_fd_sc_hd__inv_1
Cdummy_out dummy_out 0 2f
Xdiv rx_div div_d 0 0 aux aux div_q sky130_fd_sc_hd__dfxtp_1
Xdiv_fb div_q 0 0 aux aux div_d sky130_fd_sc_hd__inv_1

* LINE NODE
* A weak kit inverter stands in for a starved delay cell, so the node of about 20 fF has slow
* edges (250 to 300 ps at tt) like a line node.
Xcell clk_pad 0 0 aux aux node sky130_fd_sc_hd__clkinvlp_2
Cnode node 0 9f
Xtap node tap_out vdd_tap 0 tap_buf
Cspine tap_out 0 50f
Xtap_idle node tap_idle_out vdd_tap_idle 0 tap_buf
Xpd_idle node pd_idle_out vdd_pd_idle 0 pd_buf
Xpd node pd_out vdd_pd 0 pd_buf
Xpfd pd_out 0 0 aux aux pfd_stand_in sky130_fd_sc_hd__inv_1
Cpfd_stand_in pfd_stand_in 0 2f

* INPUT CAPACITANCE
* Full-swing ramps from ideal sources. The charge drawn is the switched input capacitance,
* Miller part included.
Vcin_tap cin_tap 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)
Xcin_tap cin_tap cin_tap_out vdd_cin 0 tap_buf
Ccin_spine cin_tap_out 0 50f
Vcin_pd cin_pd 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)
Xcin_pd cin_pd cin_pd_out vdd_cin 0 pd_buf
Xcin_pfd cin_pd_out 0 0 aux aux cin_pfd sky130_fd_sc_hd__inv_1

.tran 1p 20n
.options method=trap

.control
set num_threads=1
* 2 ps steps: over 800 a cycle, for 10-90 % edges of 50 ps
option maxstep=2p
run

* LEVELS AND WINDOW
* Six whole cycles from the sixth edge on, after the divider flop has settled.
meas tran supply find v(aux) at=1n > /dev/null
let half = supply/2
let low = supply*0.1
let high = supply*0.9
let per = 1/600e6
let start = 0.2n + 5*per
let stop = start + 6*per
let last = time[length(time)-1]

* Every measure starts at a value it can never take, so one that finds no event is caught below.
foreach name node_rise node_fall tap_rise tap_fall rx_rise rx_fall node_up node_dn tap_up tap_dn tap_idle_up pd_up pd_dn rx_in_up rx_in_dn rx_in_next rx_up rx_dn rx_next div_up i_tap i_tap_idle i_pd i_pd_idle i_rx q_tap_up q_tap_dn q_pd_up q_pd_dn
  let $name = 1e30
end

* EDGES
meas tran node_rise trig v(node) val=$&low rise=1 td=$&start targ v(node) val=$&high rise=1 td=$&start > /dev/null
meas tran node_fall trig v(node) val=$&high fall=1 td=$&start targ v(node) val=$&low fall=1 td=$&start > /dev/null
meas tran tap_rise trig v(tap_out) val=$&low rise=1 td=$&start targ v(tap_out) val=$&high rise=1 td=$&start > /dev/null
meas tran tap_fall trig v(tap_out) val=$&high fall=1 td=$&start targ v(tap_out) val=$&low fall=1 td=$&start > /dev/null
meas tran rx_rise trig v(rx_out) val=$&low rise=1 td=$&start targ v(rx_out) val=$&high rise=1 td=$&start > /dev/null
meas tran rx_fall trig v(rx_out) val=$&high fall=1 td=$&start targ v(rx_out) val=$&low fall=1 td=$&start > /dev/null

* CROSSINGS AT HALF SUPPLY
meas tran node_up when v(node)=$&half rise=1 td=$&start > /dev/null
meas tran node_dn when v(node)=$&half fall=1 td=$&start > /dev/null
meas tran tap_up when v(tap_out)=$&half rise=1 td=$&node_up > /dev/null
meas tran tap_dn when v(tap_out)=$&half fall=1 td=$&node_dn > /dev/null
meas tran tap_idle_up when v(tap_idle_out)=$&half rise=1 td=$&node_up > /dev/null
meas tran pd_up when v(pd_out)=$&half rise=1 td=$&node_up > /dev/null
meas tran pd_dn when v(pd_out)=$&half fall=1 td=$&node_dn > /dev/null
meas tran rx_in_up when v(rx_in)=$&half rise=1 td=$&start > /dev/null
meas tran rx_in_dn when v(rx_in)=$&half fall=1 td=$&rx_in_up > /dev/null
meas tran rx_in_next when v(rx_in)=$&half rise=1 td=$&rx_in_dn > /dev/null
meas tran rx_up when v(rx_out)=$&half rise=1 td=$&rx_in_up > /dev/null
meas tran rx_dn when v(rx_out)=$&half fall=1 td=$&rx_in_dn > /dev/null
meas tran rx_next when v(rx_out)=$&half rise=1 td=$&rx_dn > /dev/null
meas tran div_up when v(rx_div)=$&half rise=1 td=$&rx_in_up > /dev/null

* SUPPLY CURRENTS
meas tran i_tap avg i(Vtap) from=$&start to=$&stop > /dev/null
meas tran i_tap_idle avg i(Vtap_idle) from=$&start to=$&stop > /dev/null
meas tran i_pd avg i(Vpd) from=$&start to=$&stop > /dev/null
meas tran i_pd_idle avg i(Vpd_idle) from=$&start to=$&stop > /dev/null
meas tran i_rx avg i(Vrx) from=$&start to=$&stop > /dev/null

* INPUT CHARGE
meas tran q_tap_up integ i(Vcin_tap) from=1.9n to=4.5n > /dev/null
meas tran q_tap_dn integ i(Vcin_tap) from=4.9n to=7.5n > /dev/null
meas tran q_pd_up integ i(Vcin_pd) from=1.9n to=4.5n > /dev/null
meas tran q_pd_dn integ i(Vcin_pd) from=4.9n to=7.5n > /dev/null

* CHECKS
let missing = 0
foreach name node_rise node_fall tap_rise tap_fall rx_rise rx_fall node_up node_dn tap_up tap_dn tap_idle_up pd_up pd_dn rx_in_up rx_in_dn rx_in_next rx_up rx_dn rx_next div_up i_tap i_tap_idle i_pd i_pd_idle i_rx q_tap_up q_tap_dn q_pd_up q_pd_dn
  if $name > 1e29
    echo "error: measure $name found no event"
    let missing = missing + 1
  end
end
if stop > last
  echo "error: the power window ends after the run"
  let missing = missing + 1
end
if missing > 0
  quit 1
end

* FIGURES
let node_rise_ps = node_rise*1e12
let node_fall_ps = node_fall*1e12
let tap_rise_ps = tap_rise*1e12
let tap_fall_ps = tap_fall*1e12
let tap_delay_ps = (tap_up - node_up)*1e12
let tap_delay_fall_ps = (tap_dn - node_dn)*1e12
let tap_idle_delay_ps = (tap_idle_up - node_up)*1e12
let pd_delay_ps = (pd_up - node_up)*1e12
let pd_delay_fall_ps = (pd_dn - node_dn)*1e12
let rx_delay_ps = (rx_up - rx_in_up)*1e12
let rx_delay_fall_ps = (rx_dn - rx_in_dn)*1e12
let rx_div_delay_ps = (div_up - rx_in_up)*1e12
let rx_duty_pct = 100*(rx_dn - rx_up)/(rx_next - rx_up)
let rx_in_duty_pct = 100*(rx_in_dn - rx_in_up)/(rx_in_next - rx_in_up)
let rx_rise_ps = rx_rise*1e12
let rx_fall_ps = rx_fall*1e12
let tap_power_uw = -i_tap*supply*1e6
let tap_idle_power_uw = -i_tap_idle*supply*1e6
let pd_power_uw = -i_pd*supply*1e6
let pd_idle_power_uw = -i_pd_idle*supply*1e6
let rx_power_uw = -i_rx*supply*1e6
let tap_cin_ff = (q_tap_dn - q_tap_up)/(2*supply)*1e15
let pd_cin_ff = (q_pd_dn - q_pd_up)/(2*supply)*1e15

echo "node_rise_ps = $&node_rise_ps"
echo "node_fall_ps = $&node_fall_ps"
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"
echo "tap_delay_ps = $&tap_delay_ps"
echo "tap_delay_fall_ps = $&tap_delay_fall_ps"
echo "tap_idle_delay_ps = $&tap_idle_delay_ps"
echo "pd_delay_ps = $&pd_delay_ps"
echo "pd_delay_fall_ps = $&pd_delay_fall_ps"
echo "rx_delay_ps = $&rx_delay_ps"
echo "rx_delay_fall_ps = $&rx_delay_fall_ps"
echo "rx_div_delay_ps = $&rx_div_delay_ps"
echo "rx_duty_pct = $&rx_duty_pct"
echo "rx_in_duty_pct = $&rx_in_duty_pct"
echo "rx_rise_ps = $&rx_rise_ps"
echo "rx_fall_ps = $&rx_fall_ps"
echo "tap_power_uw = $&tap_power_uw"
echo "tap_idle_power_uw = $&tap_idle_power_uw"
echo "pd_power_uw = $&pd_power_uw"
echo "pd_idle_power_uw = $&pd_idle_power_uw"
echo "rx_power_uw = $&rx_power_uw"
echo "tap_cin_ff = $&tap_cin_ff"
echo "pd_cin_ff = $&pd_cin_ff"
.endc

.end
