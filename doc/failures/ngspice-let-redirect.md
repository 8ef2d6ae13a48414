# Comparison in ngspice let wrote a file

Cause: In ngspice `let`, `>` is output redirection, not a comparison, so edge counts were wrong and stray files appeared.

Fix: Benches use `gt` and `lt`.
