# Rows missed at the crossings of passives against transistors

Cause: the line, the detector's reset timer and the constant-gm reference now take their timing or current from kit resistors and capacitors. The five corners of the limits pair the slow transistors with high passives and the fast ones with low passives, so there the two spreads partly cancel. At the crossings they add instead. Band overlap fell to 4.86 % at ss, 125 C with res and cap low, because the unstarved part of each stage is slow while the loads are small, so each band spans less. The reset pulse ran from 127.9 to 242.7 ps, and the bias current reached 14.14 uA at ss with them low and 7.37 uA at ff, -40 C with them high.

Fix: none yet. Each case stands in the pending list with its figure, and the blocks are to be sized for the crossings as well as the corners.

Figures come from `make crossings` (doc/crossings.md), on the schematic.
