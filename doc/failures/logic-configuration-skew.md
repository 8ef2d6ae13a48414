# Restart taken before its configuration fields

Cause: The restart toggle and the configuration fields crossed into clk_ctl through separate synchronisers. A single CTRL write of 0x3F over 0x01 changes both on one cfg_clk edge, but each synchroniser can resolve a cycle apart. A control edge that saw the restart first parked with start band 0 and then went to FORCED in band 0. A LOCKCFG write could likewise leave log2 L or log2 M as a mix of old and new bits for a cycle. A zero-delay simulation never shows it, so the synchronisers now take a changed bit one cycle late at random when the benches define KOTLANE_SYNC_SKEW. With that model the old RTL counted 268 violations in 100 forcing restarts of tests/cases/handshake_tb.sv (Icarus), and the logic bench's ctrl_writes case started only 13 of its 20 writes in band 3 and caught a mixed log2 L.

Fix: The fields and the restart go out together as one word held in the cfg_clk domain, with one toggle and an acknowledge. The control domain takes the word whole when the toggle arrives, and the restart acts one edge later with the new fields in place. A field write without a restart uses the same handshake. The same Icarus bench now counts no violation, and ctrl_writes starts all 20 writes in band 3.

The figures come from the RTL in Icarus and from the logic bench on the loop model with the parameters of model/params_tt.json. No transistor is simulated.
