| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential gain at 1 kHz | at least -6 | -1.5853 | dB | tt_27 | -1.5853 | -1.4413 | met on the schematic |
| peaking_past | at least 20 | 8.4283 | dB | tt_27 | 8.4283 | 9.6546 | missed on the schematic |
