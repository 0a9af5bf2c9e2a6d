| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the regulation loop | at least 45 | 41.2 | deg | ff_hot_1v5 iload=0.004 observe=1.0 | 41.2 | 63.5 | missed on the schematic |
