# Loop bench: the step taken before the held error had settled

The transistor run took its 100 ps step 18 cycles after release. At tt the held tap8 error was still rising by 0.04 to 0.07 ps a cycle when the step came, so the response, taken against the trend of the held cycles, carried a drift that the model cannot show.

What we found, in a scratch run of the loop deck at tt held for 160 cycles without a step (the re-preset vc of the loop bench, extracted line):
- The held error rose from 5.64 ps 12 cycles after release to 8.00 ps, in a settling of about 0.965 a cycle, slower than the loop's own 0.87. vc fell by 1.1 mV with it, and vdum, xn, vcn and vcp followed vc.
- The charge deck alone (detector, pump, pump buffer and filter with the line's edges, vc held at 0.704 V, 100 cycles at one error) holds its zero of charge within 0.1 ps from its first cycles, so the drift is not the pump's.
- Over the same run the internal nodes of the sampler's kit flops moved by up to 77 mV, with the same settling, and the detector's internal nodes by a few millivolts. Which of these moves the detector's zero was not traced.
- The slope of the held error over the last 16 held cycles fell under 0.01 ps a cycle some 80 cycles after release (0.074, 0.028 and 0.009 ps a cycle for 18, 50 and 82 held cycles).

Fix: the loop bench holds 82 cycles before the step and judges the slope of the last 16 held cycles against 0.01 ps a cycle. Past the limit it runs again with 16 more held cycles, at most four times, and past those the static error and the agreement are not printed, so their rows fail. The static error, the trends and the start offset come from the last 16 held cycles. In a scratch `signoff sim` of the loop bench at tt after the change (50 uA pump, the model's pump on the measured charge curve), the first run settled (0.0094 ps a cycle), the static error read 7.81 ps against 5.71 in the CI run of d21ad1c and the agreement 14.7 % against 25.2 %; the two changes were not run apart. The longer hold adds about 130 CPU-seconds to each corner's transistor run.
