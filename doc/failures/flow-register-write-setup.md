# Register bus write path misses setup at the slow corner

The flow bench's `setup_ns` is -0.0787 ns against the flow_setup row's 0, at the slow corner (`sky130_fd_sc_hd__ss_100C_1v60`) on the routed logic with its extracted parasitics. The fast corner has 2.096 ns, and hold (0.1284 ns at the fast corner) and routing (0 violations) meet their rows.

Cause: A write on the register bus reaches `config_word` and `config_restart` of `kotlane_regs` in the same cfg_clk cycle. The path goes from `cfg_addr` or `cfg_we` through the register decode, the field mux of `word_next`, the 15-bit compare `word_next != config_word` and the handshake's send condition to the enables of the word's flops. In the bench run that is eight gate levels, the input buffer and two repair buffers, and it takes 3.69 ns from the port at the slow corner with the 5 % derate. 3.61 ns are left once the 1.0 ns bus budget, the 0.1 ns setup uncertainty, the flop's setup time and the capture clock's earlier arrival are taken. The flow's final report gives cfg_clk an fmax of 196.95 MHz.

We varied the flow's settings in scratch runs of the whole flow. Slack is the routed setup slack at the slow corner.

| Bus budget | CORE_UTILIZATION | Other settings | Setup slack |
|---|---|---|---|
| 1.5 ns | 40 | | -0.661 ns |
| 1.0 ns | 40 | | -0.384 ns |
| 1.0 ns | 40 | SETUP_SLACK_MARGIN 0.3 | -0.185 ns |
| 1.0 ns | 50 | | -0.195 ns |
| 1.0 ns | 50 | SETUP_SLACK_MARGIN 0.3 (kept) | -0.079 ns |
| 1.0 ns | 50 | SETUP_SLACK_MARGIN 0.3, PLACE_DENSITY 0.7 | -0.453 ns |
| 1.0 ns | 50 | SETUP_SLACK_MARGIN 0.3, MATCH_CELL_FOOTPRINT 0 | -0.079 ns |
| 1.0 ns | 55 | | -0.057 ns |

At 55 % the detailed router took 368 CPU-seconds in place of about 125, and the slack still missed. The results did not change between two and four threads. The repair stalls at the same endpoints in every run, because it sizes and buffers gates but does not restructure the decode and the compare.

Fix: none in the flow. The bus budget of 1.0 ns is already the least that covers the master's clock-to-output time at the slow corner, so a smaller one would only hide the miss. `kotlane_regs` now takes a write into the field registers and sends the word one cycle later, compared from those registers, so the bus decode and the 15-bit compare sit in separate cycles. A restart written with the fields is registered alongside them and still goes out on the same toggle. The flow bench on that RTL gave 0.5015 ns of setup slack at the slow corner and 0.1323 ns of hold slack at the fast corner, with no routing violation (a `signoff sim` of the flow bench before the commit that made the change). The reset test's handshake case waits the extra cycle before it looks for the transfer in flight.
