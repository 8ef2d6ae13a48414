# Failed transient measured the previous plot

Cause: When a transient in the line bench's sweep failed, `meas` read the previous plot's data and gave a plausible delay.

Fix: `destroy all` after each point, so a failed point is written as missing and the post script exits non-zero.
