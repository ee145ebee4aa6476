| b | Gain (dB) | Noise figure (dB) |
|---|---|---|
| 0 | 8.10 | failed: the run failed: ngspice: Error: Transient op failed |
| 0.25 | 10.09 | 15.9 |
