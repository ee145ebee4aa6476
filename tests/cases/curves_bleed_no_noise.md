| b | Gain (dB) | Gain at -12 dBm (dB) | Compression (dB) | Model IIP3 (dBm) | Measured bleed |
|---|---|---|---|---|---|
| 0 | 8.10 | 7.80 | 0.30 | 1.5 | 0.00 |
| 0.25 | 10.09 | 9.59 | 0.50 | -0.4 | 0.251 |
