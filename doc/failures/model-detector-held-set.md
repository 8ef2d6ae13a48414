# Model detector held set through a park

Cause: In the band-edge sweep of the model bench at tt with the revised bias of the inner-overlap work, the searches at 518.74 and 523.95 MHz ended in band 3 without lock. Band 0 ended on vc_low as it should. The park began 5 ps after a reference edge, because clk_ctl is divided from that edge. The up flop had taken the edge, and its output was still inside the 188 ps clock delay of the d_dff when the enable cleared the detector. That output landed after the clear and stayed high for the whole park, with reset held (246.9 to 312.6 ns at 518.74 MHz). A d_dff looks at its reset only when the reset changes. With up already set at the release, the first feedback edge ended that pulse and every later pulse paired a reference edge with the feedback edge that follows it. The pump then drove vc up, and band 1 sat at vc = 1.753 V with early set until its lock wait ran out. Band 2 stayed above its high release, and band 3 was too slow. The transistor detector cannot do this, because its reset pulls up and dn low directly. Other parks in the same runs cleared normally.

Fix: The detector delay is now a buffer ahead of each flop, and the flops take their edge within 2 ps. The enable's release goes through the same delay, so a feedback edge is still kept out of the first event up to 320 ps after the reference edge, as before. The enable's clear takes 1 ps, so an edge that arrives during a park is dropped. With this deck both references lock in band 1 at vc 0.853 and 0.863 V, as the search rules give (scratch searches on the tt fit of that bias).

Figures come from scratch runs of the model with the logic through d_cosim, with the detector's flops and reset written at every time step.
