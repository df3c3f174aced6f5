| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.44 GHz | at least 8 | 15.3 | dB | cold | 15.3 | 15.3 | met on the schematic |
| worst S11 in band | at most -6 | -12.4 | dB | cold | -12.4 | -12.4 | met on the schematic |
| worst S11 in band, typical | at most -10 | -12.4 | dB | cold | -12.4 | -12.4 | met on the schematic (stretch) |
