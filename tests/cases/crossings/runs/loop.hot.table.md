| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias-loop phase margin | at least 55 | 85.7 | deg | hot | 85.7 | 85.7 | met on the schematic |
