| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dim range: no pixel fires away from the two boundaries | at most 0 | 0 | | tt
