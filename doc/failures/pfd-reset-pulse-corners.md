# Reset pulse spread over the five corners

Cause: The reset timer took its current from a PMOS biased near threshold by a resistor divider. That current rose with temperature but fell at the slow process, so the zero-skew pulse ran from 144.8 ps at ff_hot to 293.6 ps at ss_cold. This is a ratio of 2.0, and the 150 to 200 ps row allows 1.33. A plain RC timer on res_high_po is not enough by itself either. The limits pair res high with ss and res low with ff, so the resistor alone spreads by about 1.35 from ss to ff, and the gates around the timer are also slower at ss.

Fix: The timing node now charges through a res_high_po resistor (W=0.35, L=16.5) into the sensing inverter's gate. The resistor is driven by a steering node that rises once both flops are set and falls once both are clear. Each output now rises two inverters after its flop. At slow corners those inverters slow down along with the reset path, so they take most of its extra gate delay back out of the pulse. The bias divider and its static current are gone. We widened the flop clear devices and the enable device below the release, because the first version of the new timer missed edges at ss_cold from -575 ps of skew on. The old timer missed them there at -600 ps and fell 30 ps short of the skew at -550 ps.

The zero-skew pulse is 178.3 ps at tt, 187.0 ps at ss, 163.6 ps at ff, 177.9 ps at ss_cold and 162.5 ps at ff_hot. The gain is 1.03 to 1.07 (it was 1.02 to 1.05), and the detector takes 354 uW at tt. The pulse at ss is now 34 ps shorter, so the outputs have less time to settle before the reset, and the gain rises most there. The detector captures every edge from -600 to +400 ps of skew at all five corners.

Figures come from the detector bench at all five corners and from scratch ngspice runs of the detector alone (600 MHz, skew -600 to +400 ps, five cycles each), on the schematic.
