| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 50 | 48 | dB | slow | 48 | 55 | missed on the schematic |
| output swing | at least 1 | 0.8 | V | slow | 0.8 | 1.1 | missed on the schematic (stretch) |
| offset | at most 4 | 1.2 | mV | fast | 0.3 | 1.2 | no figure |
| offset, typ and fast | at most 4 | 1.2 | mV | fast | 0.3 | 1.2 | met |
| offset_mismatch | at most 4 | 3.9 | mV | typ sample 2 | 0.1 | 3.9 | no figure |
