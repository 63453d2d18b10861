| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-range full scale at code 111 | at least 332.5, at most 367.5 | 1 | uA | tt | 1 | 1 | missed |
