| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL over MAC 0 to 16, untrimmed | at most 0.5 | 0.045625 | LSB | fs | 0.0166 | 0.045625 | met on the schematic |
| Unit-current mismatch sigma over mean | at most 0.03 | 0.010798 |  | tt, sigma/mean of 30 samples | 0.010798 | 0.010798 | met on the schematic |
| Unit current at rbl + 50 mV against rbl, cold corners | at most 0.3 | 0.33344 | % | sf | 0.31331 | 0.33344 | missed on the schematic |
| Column-to-column gain-error sigma over 200 model columns (stretch) | at most 1 |  | % |  |  |  | not measured (stretch) |
