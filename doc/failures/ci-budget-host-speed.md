# CI over its CPU budget on a second run of the same benches

What failed: two clean-clone runs of `.ci/run`, an hour apart on the same idle 8-core machine, took 164.3 CPU-minutes (41f138b, 29.0 minutes) and 200.7 CPU-minutes (8e63112, 34.8 minutes), against the budget of 200. The two commits simulate the same decks, and every figure was the same.

Cause: every bench took longer in the second run, by 9 % (the logic bench, 346 against 377 s), 31 % (the loop bench's transistor runs at tt, 285 against 373 s) and up to 50 % (the model bench at tt), with nothing else running. The machine's speed moves that much between runs, so the 36 CPU-minutes of margin of the first run are not enough to hold the budget. Holding the model to the transistors added the running-line points, the charge deck, the window at 0.95 vdd and a 25-cycle first transistor run to every corner, and the shared block measurements paid for most of it, but not with margin.

A third run, of cc3e176, took 206.4 CPU-minutes in 37.6 minutes, so the overrun repeats and the budget is not held.

Fix: none landed yet. The loop bench, which now measures each corner's blocks (3.7 to 4.9 CPU-minutes in the first run) and runs 111 transistor cycles at tt (7, 25 and 79), is the first place to cut.
