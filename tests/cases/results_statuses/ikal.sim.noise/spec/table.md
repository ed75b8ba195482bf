| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| greatest noise figure from 3.1 to 9 GHz at typical, from .noise | at most 4.5 | 3.594 | dB | tt code=8.0 | 3.594 | 3.594 | met on the schematic (stretch) |
| greatest noise figure from 3.1 to 9 GHz at typical, ss | at most 4.5 | 5.0397 | dB | ss_hot code=0.0 | 3.4697 | 5.0397 | missed on the schematic (stretch) |
| noise figure at 6.5 GHz | no limit | 2.9317 | dB | tt code=8.0 | 2.9317 | 2.9317 | measured on the schematic (stretch) |
| noise figure at 9 GHz | no limit | 3.1371 | dB | tt code=8.0 | 3.1371 | 3.1371 | measured (stretch) |
| noise figure at 3.1 GHz, extracted | at most 4.5 | 3.594 | dB | tt code=8.0 | 3.594 | 3.594 | met (stretch) |
| noise figure at 3.1 GHz, hot | at most 4.5 | 5.0397 | dB | ss_hot code=0.0 | 5.0397 | 5.0397 | missed (stretch) |
| noise figure at 3.1 GHz, cold | at most 4.5 | | dB | | | | not measured (stretch) |
