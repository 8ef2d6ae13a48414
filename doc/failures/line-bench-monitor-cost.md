# Line bench spent minutes on the monitor's triangle

Cause: The line bench found the monitor's trip points with a 40 us triangle while the whole line, its bias and its loads were in the matrix. The run took about 42 000 time points (cgm_bias and the comparators keep the step near 1 ns), and that one transient cost about 9 minutes of the line bench's 16 at tt.

Fix: A 4 us triangle finds the trip points roughly, then vc falls from park at the old 65 mV/us through 120 mV around each of the two trip points that bound the window. The monitor part costs about 1 minute and the trip points agree with the 40 us triangle within 0.3 mV at tt. The other two trip points are measured by the monitor bench alone.

Figures come from scratch runs of the line bench's first part at tt, on the schematic.
