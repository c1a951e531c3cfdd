| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clamp leakage | at most 1 | 0.637 | nA | ff | 0.637 | 0.637 | met |
