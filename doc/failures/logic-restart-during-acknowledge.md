# Restart write lost while the acknowledge returned

Cause: The register block toggled the restart request only when no request was in flight, and dropped a write that came while one was. Once the control domain has taken a request, its acknowledge still needs two cfg_clk edges to come back. A write in that gap was absorbed by a restart that had already run, so no park followed it. In a scratch Icarus bench (clk_ctl 37.5 MHz, cfg_clk 200 MHz) a second write just after the control domain took the first gave one restart instead of two, and one burst of writes 5 to 60 ns apart in ten ended with no restart after its last write.

Fix: A write or a reference-loss timeout that finds a request in flight is held and sent as a new toggle once the acknowledge is back. CTRL bit 1 reads 1 while a request is in flight or held, and the lock mask of a reference loss waits for both to clear. The same bench then gave two restarts, and every burst ended with a restart after its last write.

The figures come from the RTL in Icarus. The reset bench does not cover this case.
