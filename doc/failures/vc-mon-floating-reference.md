# Monitor reference left floating

Cause: Two single-device switches choosing between divider taps were both off while the driving inverter sat at mid-rail, and the pair's tail dragged the reference by 16 mV.

Fix: An asserted flag now shorts its own divider segment, so the reference never floats and the switch charge helps the decision.

Figures come from the monitor bench at tt, on the schematic.
