# Detector left reset too late

Cause: The enable acted on the timing node through weak devices, so the detector left reset 465 ps (tt) and 700 ps (ss) after the enable and missed the first fb edge. The first pulse was then up, not dn.

Fix: The enable acts on the reset driver, and the first comparison after release is a dn pulse at tt, ss and ff.

Figures come from scratch ngspice runs of the detector at tt and ss, on the schematic.
