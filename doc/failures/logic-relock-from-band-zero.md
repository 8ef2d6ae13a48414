# Relock after a loss on vc_low started from band 0

Cause: Every loss of lock parked the line in band 0 and searched again from the fastest band. After a reference step down, the loop loses lock because vc falls under the low trip, and the bands faster than the lost one cannot hold the new reference either. In the logic bench's relock_low case (600 MHz locked in band 1, stepped to 450 MHz) the old RTL showed band 0 during the relock and needed 50 control cycles to lock again.

Fix: A loss of lock with vc_low set on the cycle that declares it goes on with the next slower band, and band 3 reports a failure. Any other loss, and every loss with a forced band, restarts as before. The case now sees only band 2 after the loss and relocks in 28 control cycles.

The figures come from the logic bench on the loop model with the parameters of model/params_tt.json. No transistor is simulated.
