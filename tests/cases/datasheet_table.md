| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-range full scale at code 111 | at least 332.5, at most 367.5 | 363.22 | uA | ff_hot | 354.11 | 363.22 | met on the schematic |
