# Loop bench: the line rings out of its DC state

What failed: the first transistor run from the fitted D = T released the detector after six cycles and took the line's error at vc0 from its first compared n8 edge. The line is still ringing there. Held at vc 0.9923 V in band 1 at tt, with the detector never released, its error over the first thirteen edges read 24.8, -1.7, 13.9, 20.2, 19.8, 17.7, 16.3, 15.9, 16.2, 16.8, 17.2, 17.4 and 17.5 ps and settled at 17.24 ps only after about twenty edges. The first compared edge after a release at the sixth cycle came 1.3 ps under the settled error, the re-preset carried that into the main run, and the main run's held cycles carried the rest of the ringing.

Fix: both runs from lock release the detector after the tenth cycle, where the ringing is within 0.2 ps. The first compared error at the fitted lock point moved from -16.35 to -15.06 ps, and the main run started 1.15 ps from the level that its held cycles settle to, against 1.8 ps before. The two runs cost eight cycles more, about 30 CPU-seconds at tt.

Figures come from scratch runs of the loop deck at tt on the extracted line in `build/loopbench` (`exp6` held, `exp3` released after six cycles, `exp7` after ten).
