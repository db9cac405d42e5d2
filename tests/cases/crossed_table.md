| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest trim step | at most 1.5 | 1.276 | ps | ss_n40C_1v71 | 0.879 | 1.276 | met on the schematic |
| trim reach late | at least 20 | 19.5 | ps | ff_105C_1v71 | 19.5 | 38.2 | missed on the schematic |
