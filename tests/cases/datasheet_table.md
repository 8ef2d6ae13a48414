| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spacing | at most 12 | 9.7535 | % | ss sample 20 | 1.9565 | 9.7535 | met on the schematic |
| Spacing, stretch | at most 6 | 9.7535 | % | ss sample 20 | 1.9565 | 9.7535 | missed on the schematic (stretch) |
| Jitter, stretch | at most 2.5 | 1.406 | ps | tt | 1.406 | 1.406 | met on the schematic (stretch) |
