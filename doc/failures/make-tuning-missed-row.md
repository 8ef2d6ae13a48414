# Tuning plot not drawn after a missed row

Cause: `make tuning` ran the line bench and then the plot in two make steps. `signoff sim` exits 1 when any row is missed, and the 600 MHz supply-sensitivity row was, so make stopped before the plot although the run had written its table.

Fix: the target draws the plot whenever the table exists and then exits with the run's status, as `make loop` does.

Seen on `make tuning` at tt, on the schematic.
