# No band overlap between the inner trips

Cause: The search keeps a band with margin only where its lock point lies between the monitor's inner trips, so adjacent bands must overlap there. On the extracted line with the first drawn bias the inner ranges left gaps at four corners. Each band spanned 1.25 to 1.38 between the inner trips at ss, against band steps of 1.33 to 1.46.

| First bias, % | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Inner overlap, bands 0/1, 1/2, 2/3 | -6.0, -6.0, -7.9 | -19.1, -19.2, -20.7 | 2.0, 0.9, -2.1 | 5.2, 3.5, 0.9 | -6.4, -9.1, -13.0 |
| Outer overlap (worst pair) | 19.0 | 11.4 | 22.6 | 25.0 | 16.5 |

The band loads are drawn, so the overlap had to come from a wider range within each band, set by the line bias alone. The fastest band's fast end at ss_cold (180.2 ps against the project's 185) leaves almost no room to slow the top of the window, so every attempt kept the cell current at the high release and took current away lower down.

Fix: the third attempt below, taken with the logic bench's references moved onto the fitted tables.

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

The change was not taken, because the sweep misses at tt fail the band-edge row, which the first bias met. The bias file of this attempt is not kept in the project. Its change is the XMFO line above, with XRC at l=65.7 and XRF's ratio read as 3.9 times XRC.

## Attempt 3: the bias of attempt 2 with a faster amplifier

We took the bias of attempt 2 again and traced its band-edge results at tt, one search at a time, with the logic's state, band, lock-wait count and synchronised flags printed on every control cycle and the detector's flops written at every time step. The traces ran on the tt fit of that bias. The model bench at tt gave the same three results as before: misses at 518.74 and 523.95 MHz, and band 2 kept at 428.27 MHz where the search rules give band 1.

The two misses came from the loop model, not from the search. At 518.74 MHz band 0 ended on vc_low at cycle 16, as the rules expect. Its park began on the same reference edge that clocked the detector's up flop, and up went high 191 ps later with the enable's reset already held. It stayed high through the park (246.9 to 312.6 ns), and at the release every later up pulse was paired with the feedback edge that followed it. Band 1 then sat at vc = 1.753 V with early set, was kept on vc_in_high at cycle 36, and ran out its lock wait at cycle 100. Band 2 settled at 1.309 V, above the high release, so it was kept on vc_in_high without a return and timed out in turn, and band 3 was too slow. 523.95 MHz failed the same way (up held from 244.5 to 309.5 ns). The fix is in the model's detector and is described in `model-detector-held-set.md`. With it both references lock in band 1 at 0.853 and 0.863 V.

The band at 428.27 MHz came from the line bias pole. Band 1 reaches D = T at 0.700 V there, 3.4 mV above the inner low trip. During the trial vc fell to 0.681 V at cycle 22 and settled at 0.6998 V. That is under the inner low release (0.735 V), so vc_in_low stayed set to the end of the window, and the logic moved to band 2 and locked at 1.016 V, exactly as its rule says. The Python rules read the flags of a vc that falls to its lock point without passing it. The undershoot grew with the larger line gain of this bias, and with the fitted bias pole of 7.4 ns. In the same model with the pole set to 5.0, 4.6, 4.0 and 3.7 ns, vc bottomed at 0.6979, 0.6990, 0.6997 and 0.6998 V, and band 1 was kept each time. The search rules were left as they are.

The pole sits at the amplifier that drives the starving gates, and its 5 uA tails set it. We raised both tails to 20 uA (XMTN W=16, XMTP W=8, each at the current density of its mirror). In a step of vc from 0.649 V into the bias and line, the pole went from 7.4 to 2.9 ns at tt and from 9.6 to 3.8 ns at ss. Tails of 10 uA gave 4.6 ns at tt, and doubling the vcn copy and diode as well gave 4.0 ns at tt and 5.2 ns at ss.

| Attempt 3 line | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Fastest band, fast end, ps | 136.6 | 176.2 | 105.8 | 177.7 | 113.1 |
| Slowest band, slow end, ps | 801.2 | 958.8 | 624.1 | 1120 | 606.4 |
| Outer overlap (worst pair), % | 35.95 | 30.58 | 38.34 | 40.83 | 33.46 |
| Inner overlap, bands 0/1, 1/2, 2/3, % | 17.8, 18.3, 17.3 | 8.9, 9.7, 9.2 | 23.7, 23.1, 21.1 | 26.3, 25.7, 24.3 | 17.8, 15.7, 12.8 |

| Attempt 3 model | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band-edge searches without lock | 0 of 16 | 0 of 16 | 0 of 13 | 0 of 12 | 0 of 15 |
| Bands against the search rules | 0 | 0 | 0 | 0 | 0 |
| Drift holds at 600 MHz, 300 MHz, band edge | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| Band and vc at 600 MHz | 1, 1.015 V | 0, 0.885 V | 1, 0.802 V | 0, 0.944 V | 1, 0.822 V |
| Band and vc at 300 MHz | 2, 0.713 V | 2, 0.840 V | 3, 0.853 V | 2, 0.886 V | 3, 0.876 V |
| Lock time at 300 MHz, us | 1.23 | 1.28 | 1.44 | 1.57 | 1.42 |
| Bandwidth at 600 and 300 MHz, MHz | 6.6, 16.4 | 5.8, 9.1 | 14.3, 16.1 | 5.3, 7.9 | 15.3, 16.6 |
| Supply sensitivity at 208 and 417 ps, %/% | -0.63, 0.30 | -0.83, -0.02 | -0.18, 0.50 | -1.19, -0.29 | 0.21, 0.75 |
| Fitted bias pole, ns | 2.90 | 4.07 | 2.41 | 2.80 | 3.11 |

The drift case at the band edge with the least margin now holds at ss (350.1 MHz). The 300 MHz search at tt keeps band 2 low in its range, where the gain is highest, so the model's bandwidth there rose from 9.2 to 16.4 MHz.

The loop bench held at tt and ff_hot. At tt it locked in band 1 at vc 1.015 V with a static phase error of 14.8 ps, ripple of 0.58 ps, 3.81 mW and 1.4 % agreement with the model. At ff_hot it locked in band 1 at 0.822 V with 1.80 ps, 0.93 ps, 4.71 mW and 3.7 %. Without mismatch the spacing bench put D = T at vc 0.897 V (-1101 ps/V) at ss and 0.957 V (-1379 ps/V) at ss_cold in band 0.

The logic bench on the refitted tt parameters did not pass at first, although the logic is unchanged, because three of its cases took references that only the narrower line gives:
- band_edge needed a gap between adjacent inner ranges with the inner trips moved 20 mV inwards. The ranges now overlap until the trips move about 80 mV.
- below_range expected the search to fail at a fixed 200 MHz. Band 3 now reaches 156 MHz at its low trip.
- forced_2t forced band 3 with the vc of the 300 MHz lock, which is now in band 2 at 0.713 V, where band 3 is 1.52 T long.

The bench now takes all three references from the fitted tables: 0.8 times what band 3 holds at the low trip, the middle of the part of band 3's inner range that band 2 does not reach (and twice that for the harmonic step), and a band edge with the inner trips moved inwards by the least amount that leaves a gap with room, 20 mV at least (77 mV on the revised tt tables). With that it passed on both the first and the revised parameters, and the bias of attempt 3 was taken, so `inner_overlap` and `drift_hold_edge` are met. The change is XMTN W=16 and XMTP W=8 on top of the bias of attempt 2.

Figures come from the line bench at all five corners on the extracted line, first and revised, scratch line runs at ss with the monitor's trips fixed to those of the full run, and the model bench at tt and ff_hot with the revised bias. The figures of attempt 3 come from the line bench at all five corners on the extracted line, the model bench at five corners on fits of the extracted line with the revised detector model, the loop bench at tt and ff_hot, the spacing bench without mismatch at ss and ss_cold, the logic bench on the refitted tt parameters before and after its cases were adapted, scratch searches on the tt fit of attempt 2, and scratch ngspice steps of vc into the bias and the extracted line.
