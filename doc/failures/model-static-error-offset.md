# Model static phase error short of the transistors'

Cause: The model's detector had the same delay on both inputs and its pump the DC currents, so its zero of charge per cycle came from the DC mismatch alone, 3.4 ps at tt. On transistors the zero is set by the pump's switching. With vc held at the lock point the up and dn pulses at the detector outputs are equal within 0.1 ps at zero phase error, yet the pump puts -1.0 fC a cycle on vc at tt, and the charge changes sign only at 15.1 ps. The model's settled error was 11.7, 12.3 and 8.8 ps short of the transistors' at tt, ff and ss_cold.

Fix: The fit measures the charge per cycle against phase error on the detector and pump at the 600 MHz lock point (`benches/fit/charge.sp`), and the model's feedback input is delayed by the skew that puts its own zero on the measured offset.

| Corner, vc | tt, 0.991 V | ff, 1.145 V | ss_cold, 0.919 V | ff_hot, 0.832 V |
|---|---|---|---|---|
| Transistors' offset, ps | 15.11 | 16.86 | 14.70 | -1.41 |
| Model settled, same delay on both inputs, ps | 3.37 | 4.57 | 5.57 | -0.07 |
| Model settled, with the skew, ps | 14.78 | 16.53 | 14.42 | -1.38 |

The offset agrees within 0.3 ps with the settled error of long transistor loop runs at tt and ss_cold (15.02 and 14.42 ps) and within 0.7 ps at ff_hot (-0.77 ps). It moves with vc, so the model carries it at the lock point only: at ff it is 2.2, 7.8 and 17.0 ps at 0.69, 0.80 and 1.145 V.

With the offset the model locks 3 to 12 mV lower in vc than where the fitted tables give D = T. At 429.75 MHz at tt band 1 then settled on its inner low trip and the logic moved on to band 2, where the Python search rules, taking D = T, kept band 1, and `band_edge_rules` was missed. The rules and the band-edge references take the lock point at D = T plus the offset, and the sweep then gave no disagreement at tt.

Figures come from scratch runs of the charge deck and of the loop model with parameters fitted by the model bench at each corner, and from a scratch `signoff sim` of the model bench at tt, on the schematic with the extracted line.
