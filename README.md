# AMREL

AMREL is a double-balanced Gilbert-cell downconversion mixer, hard IP on IHP SG13G2, for the 57 to 64 GHz receiver of a short-range link. It converts to a 100 MHz IF and drives a next stage of 2 kohm in parallel with 0.5 pF, differential.

Its technique is current bleeding. Two sg13_hv_pmos sources feed a quarter of the tail current straight into the quad emitters, so the quad carries less current and switches faster for a given LO swing, and the rppd loads keep their headroom. The bleed returns to ground through the transconductor and tail, so it costs no supply current. The stack of tail, transconductor, quad and load sets the supply window of 2.3 to 2.8 V. The lowest supply is the headroom of that stack at -40 C, and the highest is set by the 1.6 V collector-emitter rating of the bipolars, which the compress bench also checks at 2.8 V.

```
 RF 50 ohm -- L match --> rf_p/rf_n --> +------------------------------------+
                                        | amrel_core                         |
                                        |  46 ohm termination, Gm pair with  |
                                        |  rsil over an npn tail, bleed PMOS | --> mix_p/mix_n --> amrel_if_buffer --> if_p/if_n
 LO 50 ohm -- L match --> lo_p/lo_n     |  with sense rppd, quad, rppd loads,|
              |                         |  cap_cmim IF filter                |
              v                         +------------------------------------+
       amrel_lo_buffer --> lob_p/lob_n ------------^
 iref --> amrel_bias --> vb_tail vb_sink vb_rf vb_quad vb_lo vb_bleed
```

The four leaf cells are xschem schematics in design/, and the top level design/amrel.spice is hand-written SPICE. The benches in bench/ are plain ngspice decks; their waveforms are reduced by amrel/measure.py. doc/design_notes.md keeps the design failures met so far and doc/design_review.rst the review cases with the runs that cover them.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 2.3 to 2.8 V, 2.5 V nominal |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | RF, 57 to 64 GHz, AC-coupled, terminated near 46 ohm differential |
| lo_p, lo_n | input | LO, 7 dBm available from 50 ohm through an L match, AC-coupled, terminated near 100 ohm differential |
| if_p, if_n | output | IF, 100 MHz, emitter followers |
| iref | input | 100 uA reference current into the pin, which sits near 1.85 V (1.94 V at -40 C) |

## Results

Sign-off is `signoff run signoff/amrel.toml`. Its verdict is SIGNOFF OPEN: every row that is run holds, and signoff/pending lists what is not built yet. The figures below come from the schematic netlists with the kit's models (no layout is extracted yet), from the run named in the last column. The worst value over the corners and temperatures that the row names is given.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| gain_typical | at least 6 dB | 10.1 dB | typical | schematic | `signoff run`, bench conv |
| gain | at least 3 dB | 4.76 dB | slow, 125 C | schematic (the row asks for the extracted core) | `signoff run`, bench conv |
| gain_spread | at most 3 dB | 0.42 dB | typical | schematic | `signoff run`, bench spread |
| compression | at most 1 dB | 0.58 dB | fast, -40 C | schematic (the row asks for the extracted core) | `signoff run`, bench compress |
| isolation | at least 30 dB | 95.5 dB | typical, sample 8 of 8 | schematic with mismatch | `signoff run`, bench iso |
| power | at most 32 mW | 29.0 mW | typical | schematic | `signoff run`, bench conv |
| vce | at most 1.6 V | 1.49 V | slow, -40 C | schematic | `signoff run`, bench compress |
| vce_2v8 (project row) | at most 1.6 V | 1.50 V | fast, -40 C, 2.8 V | schematic | `signoff run`, bench compress |
| bleed | at most 10% | 4.5% | slow, 125 C | schematic | `signoff run`, bench bias |
| iip3 | at least -3 dBm | not built |  | model | not run, listed in signoff/pending |
| model_agreement | at most 1 dB | not built |  | model against extracted core | not run, listed in signoff/pending |
| noise_figure (stretch) | at most 13 dB | 15.4 dB, missed | typical | schematic, estimate | `signoff run`, bench noise |
| iip3_stretch (stretch) | at least 0 dBm | not built |  | model | not run, listed in signoff/pending |

The noise figure is an estimate from .noise at 16 frozen LO phases. It averages the squared frozen transfers, which holds for white sources but counts the termination's noise as if the source were not in parallel at RF, so it reads high.

## Use

The main job netlists the leaves and runs the conversion bench at typical, printing the gain and the supply power:

    make conv

The tests and the sign-off of every configuration in signoff/ run with:

    make check

This needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, xschem, and the Python packages in requirements.txt. It also needs `signoff`, the project's sign-off tool, which judges every row of the specification over the corners and the planted faults. Only SIGNOFF PASS is signed off. .ci/run installs the packages, checks the tools and runs `make check`.
