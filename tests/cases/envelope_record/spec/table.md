| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock's largest departure from its 1.20 V, 27 C trim over 1.08 to 1.32 V and -20 to 85 C, code frozen | no limit | 8.3103 | % | slow | 5.6546 | 8.3103 | measured on the schematic (stretch) |
| Tracker's steady-state departure from the trimmed frequency over 1.08 to 1.32 V and -20 to 85 C | at most 2 | 1.069 | % | tt | 0.73216 | 1.069 | met on the schematic |
| Worst distance of the tracked frequency from 800 MHz, calibration error included | at most 3 | 1.7143 | % | tt | 0.80041 | 1.7143 | met on the schematic |
| Model's tracked code against the block runs' at every envelope point | at most 1 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Tracker's steady-state departure from the trimmed frequency over 1.08 to 1.32 V and -20 to 85 C, mismatch | at most 2 |  | % |  |  |  | not measured: 2 of 4 runs gave no value |
| Worst distance of the tracked frequency from 800 MHz, calibration error included, mismatch | at most 3 |  | % |  |  |  | not measured: 2 of 4 runs gave no value |
| Clock's largest departure from its 1.20 V, 27 C trim over 1.08 to 1.32 V and -20 to 85 C, code frozen, mismatch | no limit |  | % |  |  |  | not measured: 2 of 4 runs gave no value (stretch) |
