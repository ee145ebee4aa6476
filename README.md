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
 iref --> amrel_bias --> vb_tail vb_rf vb_quad vb_lo vb_bleed
```

The four leaf cells are xschem schematics in design/, and the top level design/amrel.spice is hand-written SPICE. The core is drawn by layout/amrel_core.py, a KLayout script with a common-centroid cross-quad (doc/amrel_core_layout.png), and every row is judged with the core extracted. The bleed fraction b is a parameter of the top level, 0.25 as built and down to 0 with the bleed sources off. The benches in bench/ are plain ngspice decks, and their waveforms are reduced by amrel/measure.py. model/amrel.va is the Verilog-A model, which amrel/model.py fits at each corner from block runs and runs beside the transistors. doc/datasheet.md is the datasheet, doc/design_notes.md keeps the design failures met so far, doc/design_review.rst the review cases with the runs that cover them, and doc/crossings.md the runs at the crossings of the specification's ranges.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 2.3 to 2.8 V, 2.5 V nominal, rising from zero in 30 ns or more |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | RF, 57 to 64 GHz, AC-coupled, terminated near 46 ohm differential |
| lo_p, lo_n | input | LO, 7 dBm available from 50 ohm through an L match, AC-coupled, terminated near 100 ohm differential |
| if_p, if_n | output | IF, 100 MHz, emitter followers |
| iref | input | 100 uA reference current into the pin, which sits at 1.84 V at typical, 1.59 V at fast and 125 C and 2.03 V at slow, -40 C and 2.3 V. The source needs 0.27 V of compliance below vdd. The circuit stays within its ratings while the reference is absent. |

## Results

Sign-off is `signoff run signoff/amrel.toml` for the whole circuit and `signoff run signoff/amrel_core.toml` for the drawn core. The core's verdict is SIGNOFF PASS (DRC clean, LVS matched, core_gain met, the quad_strap fault caught). The whole circuit's verdict is SIGNOFF OPEN: every binding row holds, the bleed_mirror fault is caught, and signoff/pending lists the one planted fault that its row does not catch (short_degeneration, doc/design_notes.md). The figures below come from the sign-off run of `.ci/run` in a fresh clone, with the core drawn and extracted and the other three blocks as schematic netlists, with the kit's models. The worst value over the corners, temperatures and samples that the row names is given.

| Row | Limit | Value | Corner | Source | Bench |
|---|---|---|---|---|---|
| gain_typical | at least 6 dB | 10.09 dB | typical | extracted core | conv |
| gain | at least 3 dB | 4.94 dB | slow, 125 C | extracted core | conv |
| core_gain | at least 3 dB | 4.94 dB | slow, 125 C | extracted core | conv |
| gain_spread | at most 3 dB | 0.44 dB | typical | extracted core | spread |
| compression | at most 1 dB | 0.50 dB | fast, -40 C | extracted core | compress |
| isolation | at least 30 dB | 93.4 dB | fast, sample 4 of 8 | extracted core with mismatch | iso |
| power | at most 32 mW | 29.45 mW | typical | extracted core | conv |
| vce | at most 1.6 V | 1.53 V | fast, -40 C | extracted core | compress |
| vce_2v8 (project row) | at most 1.6 V | 1.55 V | slow, -40 C, 2.8 V | extracted core | compress |
| bleed | at most 10% | 0.80% | slow, 125 C | extracted core | bias |
| bleed_mismatch (project row) | at most 10% | 5.05% | fast, sample 4 of 8 | extracted core with mismatch | bias |
| bias_loop | at most 20% | 0.026% | fast, -40 C | extracted core | stability |
| startup | at most 1.6 V | 1.47 V | fast, -40 C | extracted core | startup |
| iip3 | at least -3 dBm | 2.55 dBm | typical | model fitted on the extracted core | model |
| model_agreement | at most 1 dB | 0.12 dB | fast | model against extracted core | model |
| noise_figure (stretch) | at most 13 dB | 13.75 dB, missed | typical | extracted core, estimate | noise |
| iip3_stretch (stretch) | at least 0 dBm | 2.55 dBm | typical | model fitted on the extracted core | model |

The noise figure is an estimate from .noise at 16 frozen LO phases. The frozen copy's RF port presents the source impedance that the match gives at 60 GHz, and the source's own noise is counted there. It is optimistic by about 0.6 dB for the noise added after the Gm, by hand estimate (doc/design_notes.md).

The model's rows come from the model bench, which fits the Verilog-A model at each corner from block runs of the extracted core and the schematic blocks and then runs it beside the transistors. Its IIP3 at typical is 2.55 dBm against 1.85 dBm from a two-tone run of the transistors (`make twotone`, doc/twotone.md). doc/datasheet.md gives the figures by corner, the curves and the bleed sweep.

The IF output's DC offset over the isolation samples is -35.3 to +30.6 mV (differential, iso bench, no row). Outside CI, `make crossings` runs conv, compress, bias, startup and stability once at the crossings of the specification's ranges and writes doc/crossings.md. The least gain there is 4.78 dB (slow transistors with bcs passives at 125 C).

## Use

The main job netlists the leaves and runs the conversion bench at typical, printing the gain and the supply power:

    make conv

The tests and the sign-off of every configuration in signoff/ run with:

    make check

`make layout` writes build/gds/amrel_core.gds and `make model` compiles model/amrel.va with OpenVAF into build/model/amrel.osdi. Longer runs stay outside CI and write their results into doc/:

| Target | Writes | What it runs |
|---|---|---|
| `make crossings` | doc/crossings.md | the short benches at the crossings of the specification's ranges |
| `make twotone` | doc/twotone.md | a two-tone IIP3 of the transistors at typical, about 40 minutes |
| `make bleed-sweep` | doc/bleed_sweep.md | gain, compression, noise estimate and model IIP3 for b from 0 to 0.25 at typical |
| `make curves` | doc/curves/ | the datasheet's curves of gain against RF frequency, input power and temperature |
| `make iso-floor` | build/signoff/ | two isolation samples at reltol 1e-5 beside the default, to show that the figure is not a numerical floor |
| `make friis` | standard output | the LNA gain of the receiver budget, from the last sign-off record |

The Friis budget takes AMREL's conversion gain and DSB noise figure from a sign-off record and prints the LNA gain that a 6 dB receiver noise figure needs behind a 4 dB LNA. The receiver wants one sideband, so the budget uses the SSB noise figure, which is the DSB figure plus 3.01 dB when both sidebands have equal conversion gain. With the noise estimate of 13.75 dB DSB (extracted core, typical) the LNA needs 14.99 dB of gain. The conversion gain is printed with the inputs but does not enter a budget of two stages.

This needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, OpenVAF, xschem, KLayout with its Python module, Magic and netgen, and the Python packages in requirements.txt. It also needs `signoff`, the project's sign-off tool, which judges every row of the specification over the corners and the planted faults. Only SIGNOFF PASS is signed off. .ci/run installs the packages, checks the tools and runs `make check`.
