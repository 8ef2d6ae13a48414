# Flow port budgets counted from the ideal clock edge

Cause: The stock flow times the ports against the ideal clock edge, while the registers see the clock through the tree. The first scratch run of the flow (CORE_UTILIZATION 40, register bus budgets of 1.5 ns) therefore credited every input with the cfg_clk tree's 0.78 ns at the slow corner and charged every path from a register to an output with it. `cfg_rdata[1]` missed setup by 0.21 ns, the write path from the bus showed a miss of only 0.04 ns, and hold repair put 16 delay cells on the inputs (2.3 ns of them on `rst_n` alone).

Fix: The SDC takes its port delays from `at_mean_arrival` of the sign-off's `sdc.tcl`, which counts them from the mean clock arrival at the registers once the tree is built. The flow skips its own repair after clock tree synthesis (`SKIP_CTS_REPAIR_TIMING = 1`), and `flow/post_cts.tcl` reads the SDC again against the tree, repairs setup and hold and legalises. With the same budgets the next run had 8 delay cells, and the misses moved to the paths from the bus inputs: 0.66 ns on the write path and 0.37 ns from `cfg_addr` to `cfg_rdata`. The bus budgets are now 1.0 ns, and the write path still misses, as the note on the register bus write path describes.
