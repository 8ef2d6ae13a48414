# Drawn line's sign-off starved at a lower priority

Cause: to shorten CI, the drawn line's configuration was run under `nice -n 10` beside the loop's (commit 1cd5ee8). The loop's benches kept every core busy, so the line bench of `signoff/vcdl.toml`, which runs the line twice at each corner, had not finished after its 30 minutes at any corner, and the run failed on time-outs.

Fix: both configurations run at the same priority again, as in the green CI run of commit 43fecfe (59.7 minutes). CI's length is still set by the loop's configuration, and its cut is open.
