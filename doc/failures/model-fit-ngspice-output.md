# Fit decks lost runs to ngspice output and stop options

Cause: Two ngspice behaviours broke the first fit decks.
- `wrdata` prints time with nine significant digits. At a PWL corner ngspice places steps a few femtoseconds apart, so two rows of the monitor file printed the same time (15.585 us) and `read_wrdata` refused the file.
- `.options autostop` with `.meas` lines in the netlist was tried to end each line run at the n8 edge. In a control loop the measures also ran on the `op` and failed, autostop ended the next transient after three points, and the measured edge times were nonsense.

Fix: Every fit deck that writes waveforms sets `numdgt=15`, which gives distinct times. The line runs end with `stop when v(n8) > vdd/2` in the control block, cleared with `delete all` after each run. ngspice reports that stop as an interrupted run with a convergence message, which the deck notes. The delays of such runs match full-length runs to within 0.01 ps (199.2014 and 199.2632 ps against 199.201 and 199.263 ps from the line bench's drift at tt).

Figures come from scratch runs of the fit decks at tt, on the schematic.
