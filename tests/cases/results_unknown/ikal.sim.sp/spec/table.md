| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| greatest S11 from 3.1 to 9 GHz, mid code | at most -7 | -16.772 | dB | tt code=8.0 | -16.772 | -16.772 | met on the schematic |
| least Rollett K from 0.1 to 40 GHz, lowest and highest codes | at least 1 | 89.561 | | tt code=15.0 | 89.561 | 89.561 | passed on the schematic |
