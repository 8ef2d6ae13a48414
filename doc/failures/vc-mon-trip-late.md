# Monitor trip points 35 mV late

Cause: The first comparator (mirror load and a second gain stage at 1 uA) had large inner swings, and its tail tracked vc, which disturbed the threshold.

Fix: Diode loads with a current-driven output, and a 40 us vc ramp in the monitor bench so that comparator delay does not move the trip point.

Figures come from the monitor bench at tt, on the schematic.
