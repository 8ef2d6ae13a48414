# End-of-line comments read as parameters

Cause: ngspice reads `*` after an instance as part of the line.

Fix: Size comments at the end of a device line start with `$`.
