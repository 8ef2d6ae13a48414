# Search from reset misses references at the band edges

The band-edge sweep of the model bench at ss (1.71 V, 125 C) ran the control logic from reset at the 17 references taken from the corner's own fitted tables. Five searches ended without lock: 386.65 and 389.23 MHz ended in band 3 with fail set, and 533.00, 534.57 and 536.04 MHz were still waiting in band 3 above the high release when the 1800-cycle run ended. Every other reference locked, and at tt all 17 locked.

Cause: At these references the faster band reaches D = T only between its low trip and its inner low trip, so its trial ends on vc_in_low. The slower band needs vc above the high release. It is kept because vc_in_high is set, it can never lock with vc_high set, and its timeout moves the search on to band 3. The search rules in Python had skipped the faster band in the same way and predicted band 1 at 533 MHz, which the logic never locks.

Fix: A trial that ends with vc_high set after the faster band was left on vc_in_low alone returns to that band and keeps it without a second trial, and STATUS bit 7 (margin_low) reports the one-sided margin. The Python rules now follow the same steps and predict band 0 at 533 to 536 MHz and band 1 at 386 to 389 MHz. With the fallback memory the sweep at ss locks all 17 references in the bands that the Python rules predict, 533 to 536 MHz in band 0 at vc 0.646 to 0.654 V and 386.65 and 389.23 MHz in band 1 at 0.647 and 0.655 V, each with margin_low set. The sweep stays in the model bench with a project row of zero misses.

Figures come from the model bench with the sweep at ss and tt, run on parameters fitted by the model bench at the same corner on the extracted line, with the logic before and after the fallback memory.
