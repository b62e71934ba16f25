| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest residual input offset | at most 10 | 1.375 | mV | tt_bcs sample 2 | 0.875 | 1.375 | met on the schematic |
| the bit order | at least 3, at most 3 | 4 |  | tt_bcs | 4 | 4 | missed on the schematic |
