# Loop bandwidth at 300 MHz above 20 MHz at the fast corners

Cause: At ff and ff_hot the band search keeps band 3 for 300 MHz with vc at 0.666 and 0.695 V, between the outer and inner low trips. There the line is at the steep end of its slowest band. The relative line gain is 1.19 and 1.01 per V, so with 3.3 ns of line delay K is 4.1 and 3.4 ns/V. With 69.5 and 83.6 uA of pump current into 0.885 pF the loop gain per cycle is 0.32 at both corners, about twice the 0.17 at tt, and the first-order estimate is 15.3 MHz. The bias pole (4.1 and 5.4 ns) then adds peaking, and the model reads 20.7 and 21.4 MHz against the 20 MHz of bandwidth_300.

Fix: the pump's two current sources are five units of the 10 uA reference instead of seven, so the pump gives 50 uA. The bandwidth scales with the pump current, and the widest spread of the model bench is now 3.6 MHz (600 MHz, ss_cold) to 15.2 MHz (300 MHz, ff_hot), near the middle of 2 to 20 MHz on a log scale. The pump bench still meets its mismatch row (4.16 % at ss_cold, 2.78 % at tt). Scaling the current by band, as the plan allows, would not have helped alone, because band 3 also holds 300 MHz at tt, where the bandwidth is already half that of the fast corners.

Figures come from the model bench at the five corners (`signoff sim` of the model bench alone, parameters fitted from the block benches at each corner), on the schematic.

## The pump fault past the highest tone

Cause: With the third inner-overlap bias the model reads 16.6 MHz at 300 MHz at ff_hot, and the planted pump fault doubles it. The tones at 300 MHz stop at 31 MHz (under an eighth of the reference), and the gain stayed above -3 dB at all of them, so the bench stopped with "gain does not fall below -3 dB up to 3.1e+07 Hz". The row then had no value, and the clean-clone CI run of 10f6ce3 failed its fault check, because a row without a value does not count as caught.

Fix: where the gain stays above -3 dB at every tone, the bandwidth is at least the highest tone. The bench prints that tone as the figure with `bw300_above_tones = 1` and a note that the figure is a lower bound. It fails the 20 MHz limit and meets the 2 MHz one, as the bandwidth itself would. With the fault the `bandwidth` bench now reads 31 MHz at ff_hot, and the row is missed (`signoff sim` on a patched copy).
