# Pads of one net closer than the spacing rules

Cause: the first DRC run of the drawn line found spacing errors between shapes of the same net. The MP and MN gate pads were 0.155 um apart (poly.2), the input li tab left a 0.11 um notch below the MP gate pad (li.3), the node stub's via pad sat 0.085 um from the input pad, and 0.26 um gate lines joined 0.32 um pads 0.055 um apart (met1.2). The spacing rules hold inside one net as well.

Fix: the inverter gates are joined in one poly and one li block, the node stub sits 0.35 um left of the cell edge, and lines that join pads are drawn as wide as the pads.
