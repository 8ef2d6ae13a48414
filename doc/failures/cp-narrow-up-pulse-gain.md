# Pump charge gain near lock above its DC current

With vc held at the 600 MHz lock point, the charge that the detector and pump put on vc in a cycle rises faster with phase error than the pump's DC currents give:

| Corner, vc | tt, 0.991 V | ff, 1.145 V | ss_cold, 0.919 V | ff_hot, 0.832 V |
|---|---|---|---|---|
| Charge per ps of error within 4 ps of the zero, uA | 62.8 | 58.5 | 181 | 68.8 |
| DC up / dn current, uA | 49.5 / 50.5 | 49.3 / 50.8 | 40.6 / 41.9 | 59.9 / 59.9 |

At tt and ff_hot the charge is a straight line from 30 ps below the zero to 30 ps above it. At ss_cold it is S-shaped: 50 to 67 uA beyond 10 ps from the zero and 180 to 250 uA within, so the charge rises by 2.2 fC over the 10 ps below the zero, where 60 uA would give 0.6 fC.

Cause: Near lock the up and dn pulses at the detector outputs are about 150 ps wide. At ss_cold the up driver's slow edges turn so narrow a pulse into a runt at the up switch: 10 ps below the zero gate_up falls only to 0.14 V and is under mid-rail for 88 ps, against 110 ps at the zero. The up charge then grows with the pulse width faster than the width itself.

Not fixed. The model carries the offset at the lock point (see the note on the model's static phase error) but keeps the DC currents, because a uniform scale would also scale the searches and the step's first cycle, where the errors are large. For small errors the transistor loop's gain per cycle at ss_cold is several times the model's, so the model's bandwidth rows there do not stand for the transistors' response to small disturbances. A pump model with the measured curve over 100 ps either side of the zero was tried and matched the charge per cycle within 0.01 fC, but it moved the step response further from the transistors' (third attempt in the note on the model's step response), so it was not taken. A wider minimum up pulse at the switch is the circuit's own mend and has not been tried.

Figures come from scratch runs of the charge deck (`benches/fit/charge.sp`) at the lock points of parameters fitted by the model bench at each corner, on the schematic.
