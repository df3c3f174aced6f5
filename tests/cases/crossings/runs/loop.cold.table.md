| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias-loop phase margin | at least 55 |  | deg |  |  |  | not measured |
