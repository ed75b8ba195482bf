| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| greatest S11 from 3.1 to 9 GHz, mid code | at most -7 | -16.772 | dB | tt code=8.0 | -16.772 | -16.772 | met on the schematic |
| least Rollett K from 0.1 to 40 GHz, lowest and highest codes | at least 1 | 0.5 | | tt code=0.0 | 0.5 | 89.561 | missed on the schematic |
| least B1 from 0.1 to 40 GHz, lowest and highest codes | at least 0 | 0.1158 | | tt code=0.0 | 0.1158 | 0.116 | met |
| S21 at 6.5 GHz, mid code | at least 30 | 17.476 | dB | tt code=8.0 | 17.476 | 17.476 | missed |
| greatest S11 with a \| in its name | at most -7 | | dB | | | | not measured |
