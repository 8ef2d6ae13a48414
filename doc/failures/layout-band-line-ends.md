# Band lines ended at their vias

Cause: bt1, bt2 and bt3 stopped flush with the via1 at the decoder outputs, and band0 started 0.025 um before its first via (KLayout m2.5, which wants 0.085 um of metal2 on two adjacent sides, and Magic met2.5).

Fix: every band line runs at least 0.17 um past the via at its end.
