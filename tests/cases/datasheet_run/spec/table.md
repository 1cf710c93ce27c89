| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim | at most 3 | 0.51 | % | ff_cold | 0.21 | 0.51 | met on the schematic |
| Smallest amplitude | at least 100 | 248 | mV | ss_cold | 248 | 304 | met on the schematic |
