# Pump charge curve: runt at the up switch and a zero set by driver skew

The `charge` bench holds vc at the 600 and 300 MHz lock points of the corner's fitted tables and gives the charge per cycle against phase error. With the pump as drawn, at 50 uA, it printed at tt a zero of charge of 7.67 ps at 600 MHz and 7.46 ps at 300 MHz, and a linearity (slope within 5 ps of the zero over the chord 20 to 40 ps out) of 1.08 and 1.16 up and down (scratch `signoff sim` of the bench). At ss_cold, in the loop bench's own fit at 600 MHz, the slope near the zero is 183 uA against chords of 59 and 62 uA (linearity 3.09 and 2.97) and the zero lies at 14.97 ps, so `pump_linearity` and `pump_zero` miss there.

Cause: the up driver's slow edges turn the narrow pulse near lock into a runt at gate_up at ss_cold, and the balance of up and dn charge rests on the skew of the drivers' device strengths, which compensates the charge that the PMOS side loses while xp re-settles (see `cp-narrow-up-pulse-gain.md` and `cp-up-charge-deficit.md`).

## Attempts

Driver designs with full-swing inverter chains ahead of stacked output devices for each switch gate and its dummy were run in scratch copies of the pump on the charge bench's own functions at both lock points and five corners, with the 50 uA pump (schematic pump and detector, extracted line's lock points). Four candidates ran at all ten points:

| Candidate | Linearity, furthest from 1 | Zero of charge, largest, ps | Near slope, uA |
|---|---|---|---|
| r4 | 0.774 (ss, 600 MHz, dn side) | 6.77 (ff, 600 MHz) | 31.9 to 65.5 |
| g1 | 1.087 | 23.4 (ff, 600 MHz) | 42.7 to 64.3 |
| g4 | 1.073 | -12.4 (ss, 600 MHz) | 42.9 to 61.7 |
| g6 | 1.086 | 10.1 (ff, 600 MHz) | 42.8 to 62.7 |

Every candidate removed the S-shape at ss_cold. The best, g6, meets the linearity at every point and misses the zero by 0.1 ps at ff (zeros from -9.5 ps at ss to 10.1 ps at ff). None has yet been checked on the pump bench (`pump_mismatch`), the gate swing at the shortest detector pulse or the transistor loop, so none is in the tree. The rows stand in `signoff/pending` with the drawn pump's figures.

The pump's current was cut from 50 to 40 uA in the same change as the model's measured pump gain, because that gain put the model's 300 MHz bandwidth at 20.76 MHz at tt (`bandwidth` bench, scratch run); the candidates above were run before the cut.
