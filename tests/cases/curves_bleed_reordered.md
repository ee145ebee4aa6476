| Measured bleed | Noise figure, DSB estimate (dB) | Compression (dB) | Gain at -12 dBm (dB) | Model IIP3 (dBm) | Gain (dB) | b |
|---|---|---|---|---|---|---|
| 0.251 | 15.9 | 0.50 | 9.59 | not run | 10.09 dB | 0.25 |
| 0.00 | 14.2 (estimate) | 0.30 | 7.80 | 1.5 | 8.10 | 0 |
| 0.099 | 14.9 | 0.40 | 8.60 | 0.8 | **9.00** | 0.1 |
