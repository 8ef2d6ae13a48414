# MIM bottom-plate tabs left metal3 slivers

Cause: the MIM generator extends the bottom plate 1.66 um to the right of the capacitor for its metal4 tab. At the right end of the row the last cell's tab reached past the shared vss plate and left metal3 slivers (KLayout m3.1 and m3.3cd, Magic met3.1, met3.2 and met3.3d in the first DRC run).

Fix: each capacitor cell keeps 0.2 um of plate around the capacitor and loses the tab (metal3, via3 and metal4). The plates of each stage's three loads join one vss plate on metal3, tied to the vss shields by via2.
