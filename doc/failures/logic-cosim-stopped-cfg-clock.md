# Co-simulated logic stayed parked without cfg_clk

Cause: Verilator is two-state and starts every flop at 0. If rst_n is low from time 0 and cfg_clk never toggles, the register domain sees neither a reset edge nor a clock edge. Its reset synchroniser output and the CTRL register then stay 0, not CTRL_INIT. The control domain took enable = 0 through its synchroniser and parked for good. A scratch d_cosim deck with cfg_clk tied low held park at 1 for 2 us, and a falling edge on rst_n at 1 ns did not help, because the synchronised reset was already 0. In hardware the asynchronous reset is level-sensitive, so the registers do hold CTRL_INIT there.

Fix: The configuration that crosses into clk_ctl takes its reset values straight while the register domain is in reset. Nothing changes in hardware, because the registers hold the same values then. The same deck with cfg_clk stopped released at 244 ns and locked at 1.20 us, the same as with cfg_clk at 135 MHz, and with CTRL_INIT = 8'h2D the line was never parked.

The figures come from the RTL through ngspice d_cosim (Verilator), with clk_ctl at 37.6 MHz.
