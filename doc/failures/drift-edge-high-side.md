# Drift drops a lock kept above the inner pair

At ss the band-edge sweep locked 369.57 and 382.80 MHz in band 2 with vc above the inner high trip. The drift case at the swept reference with the least margin (382.80 MHz, vc 1.193 V, 48.6 mV below the high trip) lost lock: supply over 5 % and temperature over 40 K, ramped to add, swing vc by about 0.11 V, and vc passed the high trip at 1.2415 V during the rising half of the ramp. The search then restarted from band 0.

Cause: At ss no band holds 375 to 391 MHz inside the inner pair. Band 1 is exhausted there, so the search keeps band 2 above the inner pair, where the lock has margin on one side only, and the drift needs more than that side gives.

Fix: The bands must overlap between their inner trips, so that the search keeps a band with margin on both sides. That comes from a wider range in each band of the line. The drift case at the least margin stays in the model bench with a project row.

Figures come from the model bench with the sweep at ss, run on parameters fitted by the model bench at ss on the extracted line. At tt the same case (337.39 MHz, 84.3 mV) held.
