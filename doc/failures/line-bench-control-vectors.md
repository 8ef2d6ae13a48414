# Line bench lost its window between analyses

Cause: the monitor trip points were first kept as `let` vectors, which belong to the transient's plot, so the `destroy all` after each sweep point removed them. The replacement flag was then compared as a string in `if $monitor eq missing`, which ngspice evaluates as a vector named `ok` and stops the run.

Fix: the window ends are kept as shell variables (`set`), the sweep runs over a `foreach` index, and the flag is numeric (`if $monitor_ok = 0`). A missing trip point leaves a table that the post script refuses.
