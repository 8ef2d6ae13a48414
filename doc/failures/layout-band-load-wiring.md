# Band load wiring narrowed the band overlap

Cause: each load's switch reached its MIM through a metal1 line down past the three band lines, a via stack, and a metal4 strap, and the MIMs sat on a vss plate that covered the whole cell. The extraction gave the load nodes 1.9 to 4.9 fF of wiring against the schematic's 0.5 fF, which widened every band step. The band overlap at ss fell to 10.4 % (at least 10), against 13.1 % on the schematic.

Fix: the via stacks to the loads sit between the switches and the band lines, the MIMs moved 1.8 um closer, and the vss plate ends at the loads, so the straps run beside it. Load wiring fell to 1.6 to 3.9 fF and the overlap at ss rose to 11.5 %. Of what remains on the largest load, 0.81 fF is the fringe that Magic extracts between the two plates of the 2.93 um MIM itself.

Figures come from the line bench of signoff/kotlane.toml on the Magic extraction of the drawn line, at ss.
