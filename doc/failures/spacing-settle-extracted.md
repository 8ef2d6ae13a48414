# Spacing bench unsettled on the extracted line

Cause: in the first CI run on the extracted line (commit 6fca95c), sample 5 at ss stopped with "line delay at vc 0.7810 V moved 3.39 ps from edge 0 to 1, not steady", against the bench's bound of 0.2 % of T (3.33 ps). The bench gives no figure for such a sample, so the tap_spacing row was not measured. The settling run ended at reference edge 6. On the extracted line the delay step between the two measured edges at ss ran from 2.9 to 3.4 ps over the 30 samples, where at ss_cold it stayed under 0.5 ps. The extraction adds about 60 fF to each bias line, mostly to its shields, which slows the line bias; no run separated that from the other parasitics.

Fix: the settling run goes on to reference edge 8, and the steadiness bound stays as it was.
