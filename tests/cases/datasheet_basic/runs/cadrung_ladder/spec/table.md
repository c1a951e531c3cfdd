| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL of the ladder alone | at most 1 | 0.183 | LSB | ss | 0.166 | 0.183 | met |
