# Products of the modulation tones moved the bandwidth

Cause: The first multi-tone run modulated the reference at 1, 2, 3, 4, 5, 6, 8 and 10 MHz and so on up to 50 MHz, 2 ps of period each. Many of those tones are sums or differences of two others, and the detector's gain changes by the up and down mismatch where the error changes sign. Products of two tones therefore landed on a third, and single gains sat up to 5 % off a smooth curve (0.612 at 10 MHz and 0.589 at 12 MHz, against 0.637 and 0.568 from single tones).

Fix: Odd multiples of 1 MHz only (1, 3, 5 ... 51 MHz), because the sum or difference of two odd tones is even. With the same 2 ps a tone the gains stay within 3.2 % of a discrete-time loop with the same beta and bias pole, and within 2 % from 5 MHz up. The bench runs 3 ps a tone.

Figures come from scratch tone runs of the loop model at 600 MHz in band 1 on the hand-written tt parameters (`tests/cases/model_params_tt.json`).
