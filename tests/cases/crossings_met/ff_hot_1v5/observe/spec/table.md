| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| observed output against the internal one at DC, 10 pF tester load | at most 3 | 1.2e-05 | mV | ff_hot_1v5 | 1.2e-05 | 1.2e-05 | met on the schematic |
| observed output, stretch | at most 1e-06 | 1.2e-05 | mV | ff_hot_1v5 | 1.2e-05 | 1.2e-05 | missed on the schematic (stretch) |
