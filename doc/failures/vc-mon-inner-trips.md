# Outer monitor trips moved by the inner switches

Cause: The hysteresis switches of the new inner pair were first sized like the outer ones (W=0.42). The outer references are set with the inner segment on their side shorted, so that switch's resistance stays in the divider whenever vc reaches an outer trip. The high trip moved from 1.305 to 1.310 V and the low trip from 0.597 to 0.594 V.

Fix: XSih is now W=2 and XSil W=1, which brings the trips back to 1.306 and 0.596 V. The larger switches raise the kickback on vc at the inner trips from 146 to 345 uV.

Figures come from the monitor bench at tt, on the schematic, run before the inner pair, with the first switches and with the wide ones.
