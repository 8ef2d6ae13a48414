# Line deck's window vectors made in the AC plot

Cause: When the line deck first took its window from parameters instead of its own monitor runs, the vectors of the window were made with `let` right after the vc capacitance's AC analysis, so they landed in the AC plot. The band-end loop's `let attempt = attempt + 1` and `let tstop_point = 4 * tstop_point` then failed ("RHS ... invalid"), and `&control` was not found, so every band point was lost (scratch `signoff sim` of the line bench at tt). Before, the monitor's transient and its `destroy all` had left the constant plot current.

Fix: the window block starts with `destroy all`, so its vectors and every later one are made in the constant plot. The same bench then gave the band ends of the CI run at tt.
