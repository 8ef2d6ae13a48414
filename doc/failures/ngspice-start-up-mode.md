# Hand-run deck without sign-off's start-up file

What failed: a spacing deck copied from a `signoff sim` run folder and run by hand with `ngspice -b` gave ss sample 1 a line delay 2.7 % shorter than the same deck under `signoff sim` (0.9859 T against 1.0131 T at vc 0.851 V), and a spacing error of 6.55 % against 3.25 %.

Cause: `signoff sim` points `SPICE_USERINIT_DIR` at its own `.spiceinit`, which sets `ngbehavior=hsa` for the kit. Without it the log reads "No compatibility mode selected", so the kit's models are read in another mode and the run is a different circuit.

Fix: a deck run by hand takes a `.spiceinit` with the same lines (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue`, `set numdgt=10`, `set num_threads=1`) in the folder named by `SPICE_USERINIT_DIR`. With it the hand run of ss sample 3 matched the bench's vc for D = T to 0.06 % of T.
