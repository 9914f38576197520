| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Oscillator, lowest frequency of the covered span that holds 900 MHz, VCTRL 0.5 to 1.3 V | at most 800 | 346.92 | MHz | ss temp=-40.0 vdd=1.71 | 346.92 | 346.92 | met on the schematic |
| Oscillator, highest frequency of the covered span that holds 900 MHz, VCTRL 0.5 to 1.3 V | at least 1000 | 1198.3 | MHz | ss temp=-40.0 vdd=1.71 | 1198.3 | 1198.3 | met on the schematic |
| Oscillator, overlap of each pair of adjacent bands as a share of their step | at least 20 | 142.7 | % | ss temp=-40.0 vdd=1.71 | 142.7 | 487.2 | met on the schematic |
