# Power window past the end of the run

Cause: The buffers bench averaged power over a window that ran past the end of the transient. ngspice shortened the average without an error, so the figure was silently wrong.

Fix: The run is 20 ns long, and a window ending after the run voids the run.
