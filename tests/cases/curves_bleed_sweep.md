# Bleed sweep

Some prose before the table.

| Port | Use |
|---|---|
| rf_p | input |

| b | Gain (dB) | Gain at -12 dBm (dB) | Compression (dB) | Noise figure (dB) | Model IIP3 (dBm) | Measured bleed |
|---|---|---|---|---|---|---|
| 0 | 8.10 | 7.80 | 0.30 | 14.2 | 1.5 | 0.00 |
| 0.1 | 9.00 | 8.60 | 0.40 | 14.9 | 0.8 | 0.099 |
| 0.25 | 10.09 | 9.59 | 0.50 | 15.9 | -0.4 | 0.251 |

Notes after the table.
