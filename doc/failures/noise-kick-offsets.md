# Kicks of the noise budget missed the tails of Gamma

Cause: The first kick plan placed five kicks a node at -1.5 and -0.75 times the stage delay into the node, at its crossing, and at 0.5 and 1.0 times the stage delay out of it. The budget refuses a node whose Gamma at its first or last offset exceeds a quarter of its peak, and it refused four of the eight nodes:
- tap8's buffer, first stage (mid1): 0.27 of the peak at the last offset, 57 ps after the crossing, because its Gamma lasts until the next stage has crossed as well.
- ref_rx (line_b) 0.32, the cell's mid node 0.25 and the buffer's third stage 0.30 at the first offset. A node held by its current-starved side keeps part of a kick until its own transition starts, so Gamma starts well before the stage delay into the node.
- tap8 itself 0.31 at the first offset. Its own crossing is the timed edge, so its Gamma ends at the crossing and all of it lies before.

Fix: The offsets are -2 and -1 times the stage delay in, the crossing, and 0.75 and 1.5 times the stage delay out, and tap8's five offsets move one step earlier. Against scans of 10 to 17 kicks a node, these five offsets gave the integrals of Gamma and of its square within 10 % on the cell, ref_rx and buffer nodes that carry the budget, and 20 to 30 % high on line_in, whose share is small. Every end value now lies at or under 0.15 of its peak (ref_rx's line_b at its first offset); the cell's mid node, whose tail is the slowest, ends at 0.12, and the scans traced that tail down to 0.04 of the peak at -400 ps.

Figures come from scratch runs of the budget's kick decks at tt on the extracted line (band 0, vc 0.700 V, 600 MHz).
