| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold droop over 500 ns | at most 5 | 4.2 | mV | hot_low | 0.03 | 4.2 | met on the schematic |
