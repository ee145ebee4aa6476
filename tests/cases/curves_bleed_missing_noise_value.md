| b | Gain (dB) | Noise figure (dB) |
|---|---|---|
| 0 | 8.10 | not run |
| 0.25 | 10.09 | 15.9 |
