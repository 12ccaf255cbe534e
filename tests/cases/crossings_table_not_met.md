| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dim range: no pixel fires away from the two boundaries | at most 0 | 2 |  | tt temp=10.0 vdd=1.62 | 2 | 2 | not met on the extracted netlist |
