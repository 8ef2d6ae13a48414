# Relock case stepped to a reference its band still held

The logic bench's `relock_low` case locks at 600 MHz, then steps the reference down so that vc falls under the low trip and the search goes on from the next slower band. It stepped to a fixed 450 MHz. After the typical parameters were refitted on the drawn line (`make params`), band 1, which keeps 600 MHz, reaches down to 442 MHz at its low trip, so 450 MHz stayed locked in band 1 and the case failed with "lock held 64 control cycles after the step to 450 MHz".

Cause: the step's reference was a constant, chosen on the schematic line's tables, where band 1 ended above 450 MHz.

Fix: the bench takes the step's reference from the fit, 5 % under the reference at which the 600 MHz band meets its low trip, and refuses tables where the next slower band does not hold it inside the outer trips (419.97 MHz on the refitted typical parameters). The case then lost lock with vc_low set after 19 control cycles and relocked in band 2 after 28.

Runs: `signoff sim signoff/kotlane.toml logic` on the refitted parameters, before and after the change.
