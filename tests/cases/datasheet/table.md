| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current | at most 90 | 76.56 | uA | tt | 76.56 | 76.56 | met on the schematic |
| Gain error | at least -5, at most 5 | -4.2 | % | slow_cold | -4.2 | 0.9719 | met on the schematic |
| TIA phase margin | at least 55 | 67.55 | deg | fast_hot | 67.55 | 79.04 | met on the schematic |
| SFDR (model) | at least 42 | 55.2 | dB | tt | 55.2 | 55.2 | met |
| 1 kHz product term | at least -10, at most 10 |  | % |  |  |  | not measured |
| Offset, stretch goal | at most 0.1 | 0.10365 | % FS | slow_cold sample 5 | 0.0013244 | 0.10365 | missed on the schematic (stretch) |
