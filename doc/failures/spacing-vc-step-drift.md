# Spacing point taken after a vc step

We first took point B of the spacing bench in the same transient as point A. After A was measured at edge 9, `alter` moved vc to the first-order value for D = T and B was measured at edge 20, eleven cycles later. B landed within 0.27 % of T on ss samples 1 to 5, but the line was still drifting after the step (up to 1.7 ps of line delay from edge 19 to edge 20, against 0.5 to 0.7 ps for a point settled from the operating point). The drift shifts every spacing of the traversal it crosses, so error_pct came out 0.02 to 0.04 points low on four samples and 0.15 points high on sample 3 against the three-run bench.

Fix: every point now starts from the operating point in a new tran of the same ngspice session, settles to edge 8 and is measured at edge 9, as the three-run bench did. The session keeps the parsed netlist, so the second point costs no second start-up.

The run was `signoff sim` of the spacing bench with five samples at ss on the extracted line (`build/spacing/s1` in a scratch tree).
