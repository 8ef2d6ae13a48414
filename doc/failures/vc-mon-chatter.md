# vc_high chatter

Cause: Charge from the hysteresis switches moved the 400 kOhm divider taps by about 20 mV against the decision, giving four edges instead of two.

Fix: 50 fF MIM capacitors on both reference nodes.

Figures come from the monitor bench at tt, on the schematic.
