# AMREL

AMREL is a double-balanced Gilbert-cell downconversion mixer, hard IP on IHP SG13G2, for the 57 to 64 GHz receiver of a short-range link. It converts to a 100 MHz IF and drives a next stage of 2 kohm in parallel with 0.5 pF, differential.

Its technique is current bleeding. Two sg13_hv_pmos sources feed a quarter of the tail current straight into the quad emitters, so the quad carries less current and switches faster for a given LO swing, and the rppd loads keep their headroom. The bleed returns to ground through the transconductor and tail, so it costs no supply current. The stack of tail, transconductor, quad and load sets the supply window of 2.3 to 2.8 V. The lowest supply is the headroom of that stack at -40 C, and the highest is set by the 1.6 V collector-emitter rating of the bipolars, which the vce bench checks at 2.8 V.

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

The four leaf cells are xschem schematics in design/, and the top level design/amrel.spice is hand-written SPICE. The core is drawn by layout/amrel_core.py, a KLayout script with a common-centroid cross-quad (doc/amrel_core_layout.png), and every row is judged with the core extracted. The LO followers drive the quad bases through 470 ohm rppd pull-downs, and the quad base line is a mirrored copy of the reference in an rppd from vdd, so that it tracks the loads' drop. The bleed fraction b is a parameter of the top level, 0.25 as built and down to 0 with the bleed sources off. The benches in bench/ are plain ngspice decks, and their waveforms are reduced by amrel/measure.py. model/amrel.va is the Verilog-A model, which amrel/model.py fits at each corner from block runs and runs beside the transistors. doc/datasheet.md is the datasheet, doc/design_notes.md keeps the design failures met so far, doc/design_review.rst the review cases with the runs that cover them, doc/attempts/ the attempts at what is still open, and doc/crossings.md the runs at the crossings of the specification's ranges.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd | supply | 2.3 to 2.8 V, 2.5 V nominal, rising from zero in 30 ns or more, and settled before the reference arrives |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | RF, 57 to 64 GHz, AC-coupled, terminated near 46 ohm differential |
| lo_p, lo_n | input | LO, 7 dBm available from 50 ohm through an L match, AC-coupled, terminated near 100 ohm differential. The LO's amplitude must rise over at least 200 ps when it is switched on. An LO at full amplitude from its first cycle takes an LO buffer follower above 1.6 V with fast transistors and wcs passives at 2.8 V and -40 C. |
| if_p, if_n | output | IF, 100 MHz, emitter followers |
| iref | input | 100 uA reference current into the pin, which sits at 1.84 V at typical, 1.59 V at fast and 125 C and 2.03 V at slow, -40 C and 2.3 V. The source needs 0.27 V of compliance below vdd. The reference must arrive after the supply has settled, as in the startup row, whose bench brings it 20 ns after the end of the supply ramp. A reference that rises with the supply while the LO is present takes the LO buffer's followers above 1.6 V when cold. The circuit stays within its ratings while the reference is absent, with or without the LO (rows startup_noref and startup_noref_ramp). |

## Results

Sign-off is `signoff run signoff/amrel.toml` for the whole circuit and `signoff run signoff/amrel_core.toml` for the drawn core. The core's verdict is SIGNOFF PASS (DRC clean, LVS matched, core_gain met, the quad_strap fault caught). The whole circuit's verdict is SIGNOFF OPEN: every binding row holds, the bleed_mirror, model_fit and short_degeneration_compression faults are caught, and signoff/pending lists the planted case that its row does not catch (short_degeneration against the IIP3 row), and the LO followers' cut-off when cold. The figures below come from the sign-off run of `.ci/run` in a fresh clone, with the core drawn and extracted and the other three blocks as schematic netlists, with the kit's models. The worst value over the corners, temperatures and samples that the row names is given.

| Row | Limit | Value | Corner | Source | Bench |
|---|---|---|---|---|---|
| gain_typical | at least 6 dB | 10.07 dB | typical | extracted core | conv |
| gain | at least 3 dB | 5.25 dB | slow, 125 C | extracted core | conv |
| core_gain | at least 3 dB | 5.25 dB | slow, 125 C | extracted core | conv |
| gain_spread | at most 3 dB | 0.39 dB | typical | extracted core | spread |
| compression | at most 1 dB | 0.55 dB | slow, -40 C | extracted core | compress |
| compression_mismatch (project row) | at most 1 dB | 0.55 dB | fast, -40 C, 8 samples | extracted core with mismatch | compress |
| isolation | at least 30 dB | 99.8 dB | fast, sample 4 of 8 | extracted core with mismatch | iso |
| power | at most 32 mW | 31.37 mW | typical | extracted core | conv |
| vce | at most 1.6 V | 1.56 V | fast, -40 C | extracted core | compress |
| vce_2v8 (project row) | at most 1.6 V | 1.59 V | slow, -40 C, 2.8 V | extracted core | vce |
| bleed | at most 10% | 0.70% | slow, 125 C | extracted core | bias |
| bleed_mismatch (project row) | at most 10% | 5.49% | fast, sample 4 of 8 | extracted core with mismatch | bias |
| bias_loop | at most 20% | 0.041% | fast, -40 C | extracted core | stability |
| startup | at most 1.6 V | 1.48 V | fast, -40 C | extracted core | startup |
| startup_noref (project row) | at most 1.6 V | 1.47 V | fast, 125 C, 2.8 V | extracted core | startup_noref |
| startup_noref_ramp (project row) | at most 1.6 V | 1.59 V | fast, 125 C, 2.8 V | extracted core | startup_noref_ramp |
| iip3 | at least -3 dBm | 2.40 dBm | typical | model fitted on the extracted core | model |
| model_agreement | at most 1 dB | 0.60 dB | fast | model against extracted core | model |
| model_agreement_hot (project row) | at most 1 dB | 0.39 dB | slow, 125 C | model against extracted core | model |
| noise_figure (stretch) | at most 13 dB | 13.58 dB, missed | typical | extracted core, estimate | noise |
| iip3_stretch (stretch) | at least 0 dBm | 2.40 dBm | typical | model fitted on the extracted core | model |

The noise figure is an estimate from .noise at 16 frozen LO phases. The frozen copy's RF port presents the source impedance that the match gives at 60 GHz, and the source's own noise is counted there. It is optimistic by about 0.6 dB for the noise added after the Gm, by hand estimate (doc/design_notes.md).

The model's rows come from the model bench, which fits every parameter of the Verilog-A model from block runs of the extracted core and the schematic blocks at each corner, none of them a conversion, and then runs it beside the transistors. Its IIP3 at typical is 2.40 dBm. The transistors' own two-tone run at typical (`make twotone`, doc/twotone.md, extracted core) gives 1.46 dBm.

compress also prints the share of the LO cycle in which an LO follower carries under a tenth of its standing current. It is zero or near it at 125 C (2.6% at slow) and 10.7 to 21.5% at -40 C, which signoff/pending keeps open (doc/attempts/lo_follower_cut.md). The IF output's DC offset over the isolation samples is -40.8 to +84.3 mV (differential, iso bench, no row). doc/crossings.md, doc/bleed_sweep.md, doc/curves/ and doc/twotone.md come from runs of the present circuit outside CI (`make crossings`, `make bleed-sweep`, `make curves`, `make twotone`), and each names its runs. At the crossings none of the 35 runs failed and every row that holds at every corner was met; the least gain is 4.76 dB at slow transistors with bcs passives at 125 C. signoff/pending keeps open the pair's runs at the crossings, which are not made, and the noise estimate's miss of its stretch level.

## Quadrature pair

AMREL_IQ is the second top level: two AMREL cores, I and Q, on one RF port and one LO chain, for a receiver that rejects its image in baseband. The LO port is terminated by an RC-CR splitter of rppd and cap_cmim, driven by the source's sine through an L match, and each of its two outputs drives a limiter of its own, built as the single mixer's LO pair and followers. The two cores are the drawn core, one bias block serves both cores and both limiters, and the top level design/amrel_iq.spice carries the estimated series inductance and shunt capacitance of the RF split and of both LO paths.

```
 RF 50 ohm -- L match --> rf_p/rf_n --+--> amrel_core (I) --> mixi --> amrel_if_buffer (I) --> ifi_p/ifi_n
                                      +--> amrel_core (Q) --> mixq --> amrel_if_buffer (Q) --> ifq_p/ifq_n
 LO 50 ohm -- L match --> lo_p/lo_n --> amrel_lo_quadrature --+--> amrel_lo_limiter (I) --> lobi_p/lobi_n
                                                              +--> amrel_lo_limiter (Q) --> lobq_p/lobq_n
 iref --> amrel_bias (one, for both cores and both limiters)
```

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | as the single mixer |
| rf_p, rf_n | input | RF, 57 to 64 GHz, AC-coupled, the two cores' ports in parallel behind 70 um of line each, about 15.6 - j2.0 ohm differential at 60 GHz |
| lo_p, lo_n | input | LO, 7 dBm available from 50 ohm through an L match, AC-coupled, the splitter's port at about 41 - j58 ohm differential at 59.9 GHz. The LO's amplitude must rise over at least 200 ps when it is switched on (doc/attempts/iq_vce_onset.md). |
| ifi_p, ifi_n, ifq_p, ifq_n | output | IF of the I and Q paths, as the single mixer's if_p and if_n. With the RF above the LO, I leads Q by 90 degrees. |
| iref | input | 100 uA, as the single mixer |

The pair's sign-off is `signoff run signoff/amrel_iq.toml` (kind models, both cores drawn and extracted, the other blocks as schematic netlists), which `make check` runs in CI beside the single mixer's. Its verdict is SIGNOFF OPEN: every other row holds, the trimmed_splitter fault is caught (it moves the LO phase departure at the band edges to 3.0 to 6.2 degrees, against the 3 degree row iq_phase_edges), and signoff/pending lists the five rows that it misses with their attempts. The pair's start-up also exceeds 1.6 V at 2.8 V and -40 C with typical transistors, at the I limiter's input pair at the top of the supply ramp, before the reference arrives. The iq_startup row runs each corner at its own supply only, so it does not run this case, and signoff/pending lists it as failing under crossings. The figures below come from the pair's sign-off in the fresh-clone `.ci/run` of the CI time section, with both cores drawn and extracted and the other blocks as schematic netlists. The VCE peaks are fitted over each LO period, which reads iq_vce 4 mV above the largest sample.

| Row | Limit | Value | Corner | Bench |
|---|---|---|---|---|
| iq_gain_typical | at least 6 dB | 12.87 dB | typical | iq_conv |
| iq_gain | at least 3 dB | 7.84 dB | slow, 125 C | iq_conv |
| iq_vce | at most 1.6 V | 1.658 V, missed | fast, -40 C | iq_compress |
| iq_bias_loop | at most 20% | 1.34% | fast, 125 C | iq_stability |
| iq_startup | at most 1.6 V | 1.555 V | slow, -40 C | iq_startup |
| iq_power | at most 64 mW | 61.57 mW | typical | iq_conv |
| iq_compression | at most 1 dB | 0.28 dB | slow, -40 C | iq_compress |
| iq_phase | at most 3 degrees | 4.44 degrees, missed | fast, sample 2 | iq_lo |
| iq_phase_edges | at most 3 degrees | 1.65 degrees | slow, 63.9 GHz LO | iq_lo |
| iq_amplitude | at most 0.5 dB | 0.39 dB | slow, sample 2 | iq_lo |
| iq_amplitude_edges | at most 0.5 dB | 0.17 dB | fast, 56.9 GHz LO | iq_lo |
| iq_image_rejection | at least 25 dB | 27.96 dB | fast, sample 2 | iq_lo |
| iq_image_rejection_edges | at least 25 dB | 36.29 dB | slow, 63.9 GHz LO | iq_lo |
| iq_limiter_input | at least 0.3 V | 0.456 V | slow, 63.9 GHz LO | iq_lo |
| iq_phase_if | at most 3 degrees | 2.76 degrees | fast, -40 C | iq_conv |
| iq_phase_if_mismatch | at most 3 degrees | 5.68 degrees, missed | typical, sample 2 | iq_conv |
| iq_amplitude_if | at most 0.5 dB | 0.10 dB | slow, 125 C | iq_conv |
| iq_amplitude_if_mismatch | at most 0.5 dB | 0.63 dB, missed | typical, sample 2 | iq_conv |
| iq_image_rejection_if | at least 25 dB | 32.38 dB | fast, -40 C | iq_conv |
| iq_image_rejection_if_mismatch | at least 25 dB | 24.24 dB, missed | typical, sample 2 | iq_conv |

`make iq-sweep` runs the LO bench at all 81 conditions of the three corners, the three LO frequencies and the 8 samples, outside CI, with the configuration of the sign-off, and writes doc/iq_sweep.md with the datasheet's quadrature curves.

## Use

The main job netlists the leaves and runs the conversion bench at typical, printing the gain and the supply power:

    make conv

The tests and the sign-off of every configuration in signoff/ run with:

    make check

`make layout` writes build/gds/amrel_core.gds and `make model` compiles model/amrel.va with OpenVAF into build/model/amrel.osdi. Longer runs stay outside CI and write their results into doc/:

| Target | Writes | What it runs |
|---|---|---|
| `make crossings` | doc/crossings.md | the short benches at the crossings of the specification's ranges, 35 runs, 25 minutes on 3 cores |
| `make step-study` | doc/step_study.md | each transient bench at steps twice apart at the condition where its row is tightest, 5 runs at once, about 45 minutes |
| `make twotone` | doc/twotone.md | a two-tone IIP3 of the transistors at typical, 38 minutes on one core |
| `make bleed-sweep` | doc/bleed_sweep.md | gain, compression, noise estimate and model IIP3 for b from 0 to 0.25 at typical |
| `make curves` | doc/curves/ | the datasheet's curves of gain against RF frequency, input power and temperature |
| `make iso-floor` | build/signoff/ | two isolation samples at reltol 1e-5 beside the default, to show that the figure is not a numerical floor |
| `make noref-ramp` | build/signoff/ | a 500 ns supply ramp with the reference absent and the LO present, about 50 minutes, against the settled state of startup_noref |
| `make friis` | standard output | the LNA gain of the receiver budget, from the last sign-off record |
| `make iq-sweep` | doc/iq_sweep.md, doc/curves/iq_sweep_*.png | the quadrature pair's LO phase and amplitude at 81 conditions (3 corners, 56.9, 59.9 and 63.9 GHz LO, 8 samples and one run without mismatch each), about 30 minutes on 3 cores |

The Friis budget takes AMREL's conversion gain and DSB noise figure from a sign-off record and prints the LNA gain that a 6 dB receiver noise figure needs behind a 4 dB LNA. The receiver wants one sideband, so the budget uses the SSB noise figure, which is the DSB figure plus 3.01 dB when both sidebands have equal conversion gain.

## CI time

`make check` runs the tests beside the three sign-offs (the whole single mixer, its drawn core and the quadrature pair). The sign-offs run in two lanes side by side, each starting at most 4 runs at once, so that no more than 8 ngspice runs share the 8 cores. One lane holds the single mixer's configuration, the other the pair's and then the drawn core's. signoff has no limit on runs across configurations and no option to order its runs or to start the longest first. It starts them in the order of the rows, and it runs the planted faults one after another once every row is done, so the single mixer's lane ends with its faults running one or two at a time. Every ngspice run has one thread, and the pair's configuration solves with KLU.

Each transient runs at the largest step whose figures hold against half of it, from the step study (doc/step_study.md, and the design notes, Transient steps and start-up records). The counts below are those of the fresh-clone `.ci/run` quoted after the table, with the wall time of one run as that run measured it, with its neighbours on the other cores.

| Bench | Configuration | Runs for the rows | Runs for the faults | Step | Time points a run | Wall time a run |
|---|---|---|---|---|---|---|
| conv | amrel | 7 | 0 | 0.4 ps | 37,511 | 124 to 180 s |
| conv | amrel_core | 6 | 0 | 0.4 ps | 37,511 | 81 to 99 s |
| spread | amrel | 1 | 0 | 0.4 ps | 3 x 37,511 (57, 60 and 64 GHz) | 260 s |
| compress | amrel | 14 (8 of them mismatch samples) | 6 (short_degeneration_compression) | 0.4 ps | 2 x 37,511 (-12 and -40 dBm) | 168 to 240 s, the fault's 351 to 476 s |
| vce | amrel | 6 | 0 | 0.8 ps | 18,761 | 53 to 74 s |
| iso | amrel | 24 (mismatch samples) | 0 | 0.8 ps | 5,136 | 12 to 21 s |
| bias | amrel | 33 (24 of them mismatch samples) | 9 (bleed_mirror) | operating points | 211 | 1 to 3 s |
| stability | amrel | 6 | 0 | 20 ps | 2,014 | 5 to 7 s |
| startup | amrel | 6 | 0 | 1.4 ps | 71,541 to 75,252 | 221 to 329 s |
| startup_noref | amrel | 6 | 0 | 0.7 ps | 90 for the one-second hold, then 51,440 | 119 to 168 s |
| startup_noref_ramp | amrel | 6 | 0 | the solver's own | 1,050 to 1,056 | 2 to 3 s |
| model | amrel | 4 | 3 (model_fit) and 1 (short_degeneration) | 0.4 ps, the model's own conversion 0.1 ps | Gm 4 x 3,761; LO drive 40,060; conversion of the transistors 37,511 and of the model 150,011; model two-tone 420,024 at 0.5 ps | 258 to 313 s, the faults' 226 to 520 s |
| noise | amrel | 1 | 0 | 0.8 ps | 18,761, then .noise at one frequency at 16 frozen LO phases | 140 s |
| iq_conv | amrel_iq | 15 (8 of them mismatch samples) | 0 | 0.4 ps | 37,511 to 37,513 | 121 to 283 s |
| iq_lo | amrel_iq | 30 (24 of them mismatch samples) | 6 (trimmed_splitter) | 0.4 ps | 10,261 to 10,269 | 33 to 54 s, the fault's 36 to 53 s |
| iq_compress | amrel_iq | 6 | 0 | 0.4 ps | 2 x 37,511 to 37,513 | 260 to 433 s |
| iq_stability | amrel_iq | 6 | 0 | 20 ps | 2,014 | 7 to 13 s |
| iq_startup | amrel_iq | 6 | 0 | 1.4 ps | 82,618 to 143,466 | 422 to 1,007 s |

Rows that read the same stimulus still run it apart where signoff gives them separate benches or configurations: compress's -40 dBm run repeats conv at each corner and temperature end, iq_compress's repeats iq_conv, the model bench's transistor conversion repeats conv at its four conditions, spread's 60 GHz run and the noise bench's transient repeat conv at typical, and the drawn core's core_gain repeats the single mixer's conv runs, as the design review's Y5 asks. signoff/pending lists this as shared_stimulus, since signoff lets no bench read another's record. The planted faults already sit on the shortest bench that their slip moves without moving their row: bleed_mirror on bias, trimmed_splitter on iq_lo, quad_strap on LVS, model_fit and short_degeneration on the model bench (the IIP3 row reads nothing else), and short_degeneration_compression on compress.

That `.ci/run`, of the commit that set these steps, took 57.0 minutes from a clean clone on 8 cores, with 361.6 CPU minutes (user and system time of all its processes, 634% of one core on average) and 402 tests. The pair's lane ended after 49 minutes and the single mixer's after 57, 20 minutes of it in its faults. A later fresh-clone `.ci/run` of the same circuit and decks (commit 20ee07f, whose change was to documents alone) took 68.0 minutes and 437.9 CPU minutes with the same verdicts and the same worst figure in every row, the single mixer's lane 67.6 minutes of it, so the wall time of the same work varies by about a fifth on this machine. The earlier layout, with each configuration starting up to 8 runs (24 at once at first) and every transient at 0.4 or 0.7 ps, took 46.0 to 59.7 minutes and 412 to 441 CPU minutes in four fresh-clone runs. The specification aims at 30 minutes. At 361.6 CPU minutes, 8 cores need 45 minutes even if no core is ever idle, so CI does not reach it on this machine, and signoff/pending keeps ci_time open. doc/attempts/ci_time.md records where the time goes and the attempts to cut it. The pair's start-up bench may take 60 minutes a run so that a slow neighbour cannot time it out.

Each run folder keeps its records: a record of over 1 MB is kept gzip-compressed once its post step has taken its figures, and the start-up benches write VCE alone, the only voltage their row reads. `.ci/run` prints signoff/pending and then the outcome once more: the tests' closing lines, and each configuration's verdict with the checks that did not pass and their failed items, a configuration that ended in FAIL or ERROR last, so that a log cut short in its middle still shows what failed.

This needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, OpenVAF, xschem, KLayout with its Python module, Magic and netgen, and the Python packages in requirements.txt. It also needs `signoff`, the project's sign-off tool, which judges every row of the specification over the corners and the planted faults. Only SIGNOFF PASS is signed off. .ci/run installs the packages, checks the tools and runs `make check`.
