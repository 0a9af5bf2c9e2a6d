| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| observed output against the internal one at DC, 10 pF tester load | at most 3 | 1.2e-05 | mV | ff_hot_1v5 |
