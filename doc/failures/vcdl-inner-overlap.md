# No band overlap between the inner trips

Cause: The search keeps a band with margin only where its lock point lies between the monitor's inner trips, so adjacent bands must overlap there. On the extracted line with the landed bias the inner ranges left gaps at four corners. Each band spanned 1.25 to 1.38 between the inner trips at ss, against band steps of 1.33 to 1.46.

| Landed line, % | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Inner overlap, bands 0/1, 1/2, 2/3 | -6.0, -6.0, -7.9 | -19.1, -19.2, -20.7 | 2.0, 0.9, -2.1 | 5.2, 3.5, 0.9 | -6.4, -9.1, -13.0 |
| Outer overlap (worst pair) | 19.0 | 11.4 | 22.6 | 25.0 | 16.5 |

The band loads are drawn, so the overlap had to come from a wider range within each band, set by the line bias alone. The fastest band's fast end at ss_cold (180.2 ps against the project's 185) leaves almost no room to slow the top of the window, so every attempt kept the cell current at the high release and took current away lower down.

## Attempt 1: smaller fixed share

We lengthened XRF to cut the fixed current and shortened XRC to hold the fast end.

- Fixed current halved (XRF 508 um, XRC 73.4 um), bands 0 and 1 at ss only: the fast end moved to 179.9 ps and the pair overlapped by -8.1 %.
- Fixed current removed (XRF open, XRC 67.4 um), all bands at ss: inner overlap 1.0, -0.2 and -2.2 %, outer overlap 24.7 %, fastest band 182.3 ps.

Even with no fixed current at all the pairs stayed near zero at ss, so the other corners were not run.

## Attempt 2: an offset taken out of the controlled current

XMFO, a copy of the fixed replica PMOS, draws one fixed replica current out of the replica node vx. The starving current becomes (vc/XRC less that current) times 7.5 and falls to zero near vc = 0.23 V, and the cell's fixed devices give back less than the starving devices lose, so the cell current follows vc almost in proportion. XRC went from 80.7 to 65.7 um to keep the fastest band's fast end. The offset is vdd/2 times a ratio of like resistors, so it follows neither temperature nor sheet resistance. With XMFO at W=1.8 um (XRC 67 um) a scratch run at ss gave 7.5, 8.0 and 7.3 %. We kept W=2 um for the margin over the comparators' trip mismatch.

| Revised line | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Fastest band, fast end, ps | 136.9 | 176.7 | 106.0 | 178.1 | 113.5 |
| Slowest band, slow end, ps | 801.6 | 961.7 | 624.1 | 1119.6 | 624.6 |
| Outer overlap (worst pair), % | 35.9 | 30.8 | 38.3 | 40.7 | 35.0 |
| Inner overlap, bands 0/1, 1/2, 2/3, % | 18.0, 18.5, 17.4 | 9.3, 10.0, 9.4 | 23.9, 23.3, 21.2 | 26.5, 25.8, 24.3 | 19.6, 17.5, 14.6 |

Every row of the line bench holds with room. The price is line gain. The model bench at ff_hot gives a relative gain of 1.18 and 1.11 per V at the 208 and 417 ps lock points (0.76 and 0.94 before), bandwidth_600 of 17.1 MHz and bandwidth_300 of 18.4 MHz, both under the 20 MHz limit. The 600 MHz lock point now sits in band 1 at 0.83 V, where the gain is higher than in band 2 at 1.27 V. The offset grows with vdd, so the supply sensitivity moved positive by about 0.3 %/% at ff_hot (0.25 and 0.76 %/% at 208 and 417 ps) and at tt (-0.63 and 0.27 %/%).

In the model bench at tt the search at 300 MHz passed band 2 on its inner low flag and locked in band 3 at 1.84 us, while the drift run required the lock flag from 1.8 us, before its ramp started at 2.0 us. drift_hold_300 therefore read 0, although the flag then held to the end of the run with vc between 0.993 and 1.110 V, inside the inner pair. The drift runs now start their ramp half a microsecond after the lock that their own search finds.

With that mended, the revised bias went through the whole loop in scratch runs:

- Model bench at tt and ss: drift_hold_300, drift_hold_600 and drift_hold_edge held. At tt the band-edge sweep missed 518.74 and 523.95 MHz (no lock, where the search rules give band 1), and the logic kept band 2 at 428.27 MHz where the rules give band 1. At ss nothing was missed, but the logic kept a slower band than the rules at 348.20 and 488.93 MHz. The cause was not traced.
- Loop bench at ff_hot: locked in band 1 at vc 0.832 V, static phase error 1.80 ps, ripple 1.24 ps, agreement 3.8 %, 4.63 mW.
- Spacing bench: 30 samples at ss, worst 9.76 %; the first 5 samples at ss_cold, worst 8.88 % (the run was stopped there).

The change was not taken, because the sweep misses at tt fail the band-edge row, which the landed bias meets. The bias file of this attempt is not kept in the project. Its change is the XMFO line above, with XRC at l=65.7 and XRF's ratio read as 3.9 times XRC.

## Attempt 3

Not run. The next step is to trace the search misses of attempt 2 at tt (a vc_low during a trial, from the larger line gain and the bias pole, is the first thing to check) or to take a smaller offset (XMFO at W=1.8 um gave 7.3 % at ss).

Figures come from the line bench at all five corners on the extracted line, landed and revised, scratch line runs at ss with the monitor's trips fixed to those of the full run, and the model bench at tt and ff_hot with the revised bias.
