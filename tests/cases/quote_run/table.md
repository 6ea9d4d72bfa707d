| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal gain at 2.4 GHz | at least 12 | 14.727 | dB | ss_hot | 14.727 | 19.26 | met on the schematic |
| reverse transmission at 2.4 GHz, every mismatch sample | at most -25 | -118.38 | dB | tt sample 3 | -119.67 | -118.38 | met on the schematic |
| total quiescent supply current | at most 30 | 13.29 | mA | tt | 13.29 | 13.29 | met on the schematic |
| driver pair's residual feedback \|Cgd - Cn\| as a share of its Cgd | at most 30 | 18.814 | % | ss_hot | 2.7025 | 18.814 | met on the schematic |
| OCP1dB of the real-number model | at least 8 |  | dBm |  |  |  | not measured |
| input reflection at 2.4 GHz | at most -10 | -9.0742 | dB | tt | -11.108 | -9.0742 | missed on the schematic (stretch) |
