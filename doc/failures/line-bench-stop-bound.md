# Line bench failed on its own retry at ss_cold

Cause: Each band point stops at a bound of 1 ns plus 20 times the delay of the point before it, and a point whose n8 edge falls later is run again with four times the time. With the wider bands of the offset bias (attempt 2 of "No band overlap between the inner trips"), band 3 spans 2.41 at ss_cold, so its slow end missed the first bound. The second run measured it, but the failed `edge_n8` measure of the first run stayed in the log and the run gave no figures.

Fix: The bound is 1 ns plus 32 times the delay before, which holds a point up to four times slower than the one before it. The run still stops at the first n8 edge, so a loose bound costs nothing.

Seen on the line bench at ss_cold on the extracted line with the offset bias, before the fix. The run after the fix gave every point at the first attempt.
