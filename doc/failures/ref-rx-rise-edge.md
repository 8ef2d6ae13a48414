# ref_rx rise edge

Cause: A PMOS only twice the NMOS width gave ref_rx a 102 ps rise edge into the line input.

Fix: PMOS three times the NMOS and a 2/6 um driver give 60 ps at tt and 76 ps at ss.

Figures come from the buffers bench at tt and ss, on the schematic.
