# Model line missed the running line's delay through a supply step

The loop model's line took supply as one static factor, fitted from a 1 % rise of supply on a single edge out of the DC state. Through a step of 5 % down in 10 ns at the 600 MHz lock point with vc held, the running line's delay rose by 64.8 ps at tt, and the static factor gave 12.0 ps less at its worst cycle (18.6 % of the change). A model supply step built on that factor could not reach the transistors' excursion.

Cause: the line's delay is not linear in supply. At tt it loses 0.63 % of delay for 1 % more supply, but gains 0.73 % for each 1 % of a 5 % fall, and at ss_cold the two figures are 1.19 and 1.46 %. With a static curve through both levels the worst cycle is 3.8 ps off at tt and 6.8 ps at ss_cold, where the line trails the curve through the ramp because each cycle's delay is set while its edge is in flight, before the n8 edge at which the model takes it.

Fix: the model's line carries a term in the square of the relative supply change and a first-order high-pass of the supply beside the static factor. Both are fitted at each corner from a supply step on the running line in the fit, and the static factor keeps its value from the 1 % rise. The worst cycle is then 4.7 % of the change at tt and 1.5 % at ss_cold.

The same deck shows that the line bias puts only -1.3 fC onto vc over the ramp at tt, about 1.3 mV on the loop capacitor, so it is not what pulls vc by about 10 mV in the transistor loop. A scratch deck of the vc node alone (pump with its buffer, loop filter, monitor and bias reference, vc preset to 1.015 V) lost 4.5 mV over the ramp with the pump idle and 8.6 mV with both pump inputs pulsing 150 ps a cycle as at lock. Removing the monitor or the park switch changed the idle figure by under 0.2 mV. After the step the pulsing pump's net drift of vc grew from -0.13 to -0.49 mV/ns.

Figures come from the model bench at tt and ss_cold (signoff sim, extracted line) and from scratch runs of the supply step deck and of the vc node at tt on the schematic blocks.
