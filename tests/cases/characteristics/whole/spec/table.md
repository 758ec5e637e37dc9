| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lifetime of a 4.3 ns decay | at least 4, at most 4.6 | 4.55 | ns | cold | 4.1 | 4.55 | met on the schematic |
| Input-referred noise | at most 800 | 250 | uV rms | hot | 200 | 250 | met on the schematic |
| Worst phase margin | at least 60 | 65 | deg | hot | 65 | 70 | met on the schematic |
| Gain error under mismatch | at least -1, at most 1 | -0.4 | % | tt sample 3 | -0.4 | 0.3 | met on the schematic |
| Model lifetime against the transistors' | at most 3 |  | % |  |  |  | not measured |
| Supply step at the hot corner | at most 1 | 0.7 | mV | hot | 0.7 | 0.7 | met on the schematic |
| Supply step before the gate | at most 1 | 16 | mV | hot | 12 | 16 | missed on the schematic (stretch) |
