# Fixed delay raised the line gain

Cause: About 90 of the 142 ps cell delay did not depend on current, so a range ratio of 1.55 needed a large current ratio and gave 1.1 to 1.6 per volt at the lock points.

Fix: Wider switches (1.5 and 3 um) and a wider vc transistor (W=12): 0.84 to 0.91 per volt at tt (line bench). Still above the 0.7 target.

Figures come from the line bench at tt, on the schematic.
