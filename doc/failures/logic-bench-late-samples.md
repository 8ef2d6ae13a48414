# Logic bench read two events too late

Cause: Two new cases of the logic bench failed on a correct design. relock_low read vc_low one control cycle after the lock pin fell, but the park that follows the loss lifts vc above the low release at once, so it read 0. ctrl_writes wrote 0x3F only 2 cfg_clk cycles after a restart of 0x03 in one draw, before that restart had been acknowledged. The two restarts then ran one after the other, and the bench judged the line from the first one on. The forced_2t case also waited a fixed 4 control cycles after its restart, which became too short once the restart acts one edge after the fields are taken, so it read the lock from before the restart.

Fix: relock_low takes vc_low on every cycle while the lock still shows. ctrl_writes and forced_2t read CTRL until bit 1 clears before they go on. All three cases pass, and forced_2t still fails with the planted lock_without_order_ok fault.

The figures come from scratch runs of single cases of the logic bench on the loop model with the parameters of model/params_tt.json.
