| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Dead time | at most 40 | 31.5 | ps | ss_lowrc_cold | -2.25 | 31.5 | met on the schematic |
