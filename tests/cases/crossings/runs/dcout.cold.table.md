| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|Vout - VDD/2\|, untrimmed | at most 15 | 1.9 | mV | cold | 1.9 | 1.9 | met on the schematic |
