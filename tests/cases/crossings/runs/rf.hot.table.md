| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.44 GHz | at least 8 | 12.1 | dB | hot | 12.1 | 12.1 | met on the schematic |
| worst S11 in band | at most -6 | -5.2 | dB | hot | -5.2 | -5.2 | missed on the schematic |
| worst S11 in band, typical | at most -10 | -5.2 | dB | hot | -5.2 | -5.2 | missed on the schematic (stretch) |
