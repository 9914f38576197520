| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Prescaler at 1.3 GHz with the modulus switching, periods not divided as commanded | at most 0 |  |  |  |  |  | not measured |
| Prescaler at 1.3 GHz, output periods judged, both moduli | at least 32 |  |  |  |  |  | not measured |
