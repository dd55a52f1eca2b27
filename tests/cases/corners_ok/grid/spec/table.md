| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential 2f output, 2.0 to 2.5 GHz | at least 0.25 | 0.24 | V | ff_1v9_105_rclow | 0.24 | 0.9 | missed on the schematic |
| Fundamental suppression, 1.0 GHz input | no limit | 40.1 | dBc | tt | 30.5 | 40.1 | measured on the schematic (stretch) |
| Fundamental suppression, 1.25 GHz input | no limit | 33.8 | dBc | tt | 32.5 | 34 | measured on the schematic (stretch) |
| Fundamental suppression, every mismatch sample | at least 25 | 22.4 | dBc | tt sample 2 | 22.4 | 31.2 | missed on the schematic |
| Untrimmed differential DC offset, reported | no limit | 4.1568 | mV | tt sample 1 | 4.1568 | 8.5245 | measured on the schematic (stretch) |
| Fundamental suppression, edged clock | no limit | 31.4 | dBc | tt | 27.7 | 31.4 | measured on the schematic (stretch) |
