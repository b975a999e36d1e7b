| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| retention current | at most 2 | 1.25 | uA | tt | 0.5 | 1.25 | met on the schematic |
| margin | at least 70 | 150.25 | mV | ss, 3sigma of 30 samples | 150.25 | 260 | met on the schematic |
| energy | at most 1.5 | 3.5 | pJ | tt | 3.5 | 3.5 | missed on the schematic |
| trimmed | at most 0 |  | bits |  |  |  | not measured |
| p_fail | at most 1e-06 |  |  |  |  |  | not measured (stretch) |
| skew | at least -40, at most 40 | -31.5 | ps | ss | -31.5 | 30 | met on the schematic |
