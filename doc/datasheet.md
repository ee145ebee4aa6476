# AMREL datasheet

AMREL is a double-balanced Gilbert-cell downconversion mixer, hard IP on IHP SG13G2 for the 57 to 64 GHz receiver of a short-range link. It takes a differential RF input and a differential LO at 7 dBm, each from a 50 ohm source through a lumped L match outside the IP, and gives a 100 MHz IF on emitter followers that drive a next stage of 2 kohm in parallel with 0.5 pF.

The mixer bleeds current. Two sg13_hv_pmos sources feed a quarter of the tail current (b = 0.25) straight into the quad emitters, so the quad carries 75% of the Gm current and switches faster for the LO swing it gets, and the rppd loads keep their headroom at 2.3 V. The bleed returns to ground through the transconductor and tail, so it costs no supply current.

## Block diagram

```
 RF 50 ohm -- L match --> rf_p/rf_n --> +------------------------------------+
                                        | amrel_core (drawn)                 |
                                        |  46 ohm termination, Gm pair with  |
                                        |  rsil over an npn tail, bleed PMOS | --> mix_p/mix_n --> amrel_if_buffer --> if_p/if_n
 LO 50 ohm -- L match --> lo_p/lo_n     |  with sense rppd, quad, rppd loads,|
              |                         |  cap_cmim IF filter                |
              v                         +------------------------------------+
       amrel_lo_buffer --> lob_p/lob_n ------------^
 iref --> amrel_bias --> vb_tail vb_rf vb_quad vb_lo vb_bleed
```

| Block | Contents |
|---|---|
| amrel_core | RF coupling caps and termination, Gm pair (npn13G2) with rsil degeneration over an npn tail, cross-coupled quad, two sg13_hv_pmos bleed sources with rppd sense segments, rppd loads, cap_cmim IF filter. Drawn by layout/amrel_core.py. |
| amrel_lo_buffer | coupling caps and tapped termination, limiting npn pair with rppd loads, emitter followers with 470 ohm rppd pull-downs, coupling caps to the quad bases |
| amrel_if_buffer | npn emitter followers at 0.35 mA with a shared collector drop |
| amrel_bias | reference diode with a base-current helper, a mirrored copy of the reference in an rppd from vdd for the quad base line, rppd dividers for the LO pair and Gm base lines, the bleed reference |

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd | supply | 2.3 to 2.8 V, 2.5 V nominal. The supply may rise from zero in 30 ns or more. |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | 57 to 64 GHz, AC-coupled, about 33 - j29 ohm differential at 60 GHz |
| lo_p, lo_n | input | 7 dBm available from 50 ohm through an L match, AC-coupled, about 109 - j24 ohm differential at 59.9 GHz. The LO reaches the pins at about 1.04 V peak differential. |
| if_p, if_n | output | 100 MHz, emitter followers at 1.2 V common mode (typical), for 2 kohm in parallel with 0.5 pF, differential |
| iref | input | 100 uA into the pin. The pin sits at 1.84 V at typical, 1.59 V at fast and 125 C, and 2.03 V at slow, -40 C and 2.3 V, so the source needs 0.27 V of compliance below vdd. The circuit stays within its ratings while the reference is absent. |

The port impedances are from the model bench's AC run of the whole circuit at typical (`signoff sim signoff/amrel.toml model --corner typical`, extracted core).

## Supply window

The lowest supply is set by the headroom of the stack of tail, transconductor, quad and load at slow and -40 C, where Vbe is near 0.95 V. We budgeted 0.45 V for the tail and its emitter rppd, 0.04 V of rsil, 0.70 V for the Gm pair with the 2 f_LO ripple of the quad emitters, 0.60 V for the quad at the LO peak, 0.11 V of IF swing at -12 dBm and at most 0.40 V across the loads. These add up to 2.30 V. At 2.3 V and slow, -40 C the circuit still gives 10.3 dB of gain and compresses by 0.48 dB at -12 dBm.

The highest supply is set by the 1.6 V collector-emitter rating. An LO buffer follower comes closest in every compress run, at the LO peak. The project row vce_2v8 holds every bipolar at 2.8 V, both temperature ends and every corner, and its worst figure is 1.55 V (slow, -40 C). During a supply ramp from zero with the reference arriving late, the largest collector-emitter voltage is 1.48 V (row startup, fast, -40 C).

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 2.3 to 2.8 V |
| Temperature | -40 to 125 C |
| RF | 57 to 64 GHz, up to -12 dBm available |
| LO | 7 dBm available at f_RF - 100 MHz |
| IF load | 2 kohm in parallel with 0.5 pF, differential |
| Reference | 100 uA from a source with 0.27 V of compliance below vdd |
| Bleed fraction b | 0.25 as built, 0 to 0.25 as a top-level parameter |

## Results by corner

Every figure is the worst over the temperatures and samples that its row names at that corner: typical (tt, 2.5 V), slow (ss with wcs passives and HBTs, 2.3 V) and fast (ff with bcs passives and HBTs, 2.7 V). The transistor figures come from the sign-off run of `.ci/run`, with amrel_core extracted from its layout (capacitance only) and the other three blocks as schematic netlists, with the kit's models. The model figures come from the model bench, which fits the model at each corner from its own block runs of the same netlists. A dash marks a row that the specification sets at typical only.

| Row | Limit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, 60 GHz, 27 C | at least 6 dB | 10.09 dB | - | - | extracted core | conv |
| Conversion gain, -40 and 125 C | at least 3 dB | 7.42 dB | 4.94 dB | 8.58 dB | extracted core | conv |
| Gain spread, 57 to 64 GHz | at most 3 dB | 0.44 dB | - | - | extracted core | spread |
| Gain change at -12 dBm | at most 1 dB | 0.45 dB | 0.48 dB | 0.50 dB | extracted core | compress |
| LO-to-IF isolation, 8 samples | at least 30 dB | 95.5 dB | 98.2 dB | 93.4 dB | extracted core with mismatch | iso |
| Supply power, 2.5 V, 27 C | at most 32 mW | 29.45 mW | - | - | extracted core | conv |
| Largest VCE at any instant | at most 1.6 V | 1.49 V | 1.45 V | 1.53 V | extracted core | compress |
| Largest VCE at 2.8 V | at most 1.6 V | 1.55 V | 1.55 V | 1.54 V | extracted core | compress |
| Bleed against b, -40 to 125 C | at most 10% | 0.55% | 0.80% | 0.26% | extracted core | bias |
| Bleed against b, 8 samples | at most 10% | 4.34% | 3.93% | 5.05% | extracted core with mismatch | bias |
| Tail overshoot after a reference step | at most 20% | 0.015% | 0.0021% | 0.026% | extracted core | stability |
| Largest VCE during start-up | at most 1.6 V | 1.44 V | 1.42 V | 1.48 V | extracted core | startup |
| IIP3 | at least -3 dBm | 2.55 dBm | - | - | model | model |
| Model gain against transistors | at most 1 dB | 0.10 dB | 0.09 dB | 0.12 dB | model against extracted core | model |
| DSB noise figure (stretch, estimate) | at most 13 dB | 13.75 dB | - | - | extracted core, estimate | noise |

The plan puts most of the loss at 125 C on the rsil degeneration, which rises by about 31% from 27 to 125 C. The slow corner at 125 C is the one that sets the gain margin, with 1.9 dB over its row. The IF output's DC offset over the isolation samples is -35.3 to +30.6 mV, differential. The smallest quad pair current at -12 dBm is 0.037 mA (fast, -40 C), so the quad pairs stay on over the RF swing.

## Curves

The curves come from `make curves` (doc/curves/curves.md names each run folder), with the core extracted and the other blocks as schematics.

Gain against RF frequency at typical, -40 dBm, with the LO 100 MHz below the RF. The gain falls from 10.27 dB at 57 GHz to 9.82 dB at 64 GHz.

![Gain against RF frequency](curves/gain_frequency.png)

Gain against RF input power at typical, 60 GHz. The input 1 dB compression point is -7.5 dBm. At -12 dBm, the top of the specification's range, the gain is 0.33 dB below its small-signal value.

![Gain against input power](curves/gain_power.png)

Gain over temperature at each corner. Fast and typical stay above 7.4 dB, and slow at 125 C is the lowest point at 4.94 dB.

![Gain over temperature](curves/gain_temperature.png)

## Model

model/amrel.va is a Verilog-A model of the whole mixer, compiled by OpenVAF (`make model`), with the same nine pins as the circuit, so that it runs in the same fixtures. It reads as follows, with v_rf and v_lo the differential port voltages.

| Part | Equation | Fitted from |
|---|---|---|
| RF port | i = g_rf v_rf + c_rf dv_rf/dt | AC run of the whole circuit at 60 GHz |
| LO port | i = g_lo v_lo + c_lo dv_lo/dt | AC run of the whole circuit at 59.9 GHz |
| LO limiter | v_q = v_limit tanh(v_lo / v_knee) | quad base swing at LO powers of 1, 4, 7 and 10 dBm |
| Transconductor | i_gm = a1 v_rf + a3 v_rf^3 + a5 v_rf^5 | a1 from the RF transfer through a static quad, a3 and a5 from the conversion at 5, 70 and 140 mV peak |
| Quad | i_if = i_gm tanh(v_q / v_switch) | v_switch from the RF transfer against static quad base offsets |
| Load and IF filter | r_load in parallel with c_load, differential | AC run at the quad collectors at 100 MHz, IF buffer attached |
| IF followers | gain_follower into r_out | AC runs at 100 MHz with and without the next stage |

The model bench (`signoff sim signoff/amrel.toml model --corner NAME`) makes these block runs at each corner through the sign-off's netlists, fits the parameters with numpy and scipy, and then runs the model in bench/conv.spice beside the transistors, in the same deck. The static quad passes a little less of the Gm current than the switching one (3.9% at typical, 4.8% at fast), and a1 keeps that ratio. At typical the fit gives a1 = 9.61 mA/V, a3 = -68.4 mA/V^3, v_switch = 136 mV and v_limit = 254 mV.

| Corner | Model gain | Transistor gain | Gain error | RF amplitude error | Model IIP3 |
|---|---|---|---|---|---|
| typical | 9.99 dB | 10.09 dB | 0.10 dB | 0.17 dB | 2.55 dBm |
| slow | 10.23 dB | 10.33 dB | 0.09 dB | 0.19 dB | 0.88 dBm |
| fast | 8.46 dB | 8.58 dB | 0.12 dB | 0.11 dB | 3.77 dBm |

The model's IIP3 comes from two tones at 60.00 and 60.01 GHz through the 50 ohm source, at -25 and -20 dBm of available power a tone, with the slopes checked. The transistors' own two-tone run at typical (`make twotone`, doc/twotone.md, about 40 minutes) gives 1.85 dBm, so the model reads 0.7 dB high. Both are above the -3 dBm row and the 0 dBm stretch level.

The short_degeneration fault draws the Gm rsil a tenth as long. The model then fits 47% more transconductance and a cubic term 3.9 times larger, and its IIP3 falls to about -1.5 dBm at typical, which still meets -3 dBm. The fault is therefore listed as not caught (doc/design_notes.md).

## Noise and the receiver budget

ngspice has no periodic noise analysis, so the noise figure is an estimate. The noise bench freezes the circuit at 16 phases of the LO, drives the quad bases of a frozen copy with the levels that its own transient shows, and runs .noise at 100 MHz at each phase. The frozen copy's RF port presents the source impedance that the match gives at 60 GHz (21.7 + j7.4 ohm a leg behind the coupling cap), and the source's own noise there is the reference for the noise figure. The bleed sources' flicker noise is left out, since the quad chops it away from the IF, and their white noise is counted as the frozen phases carry it.

At typical the estimate is 13.75 dB DSB (`signoff sim signoff/amrel.toml noise --corner typical`, extracted core), against the 13 dB stretch level. The Gm pair makes about 32% of the circuit's output noise, the quad 20%, the degeneration 18% and the loads 16%. The frozen source part is 1.7 dB above what the 60 GHz conversion gain implies, because a 100 MHz frozen run sees none of the loss in the Gm and at the quad emitters at 60 GHz. The estimate is therefore optimistic for the noise added after the Gm, by about 0.6 dB by hand, which puts it near 14.4 dB.

The receiver wants one sideband, so its budget uses the SSB noise figure, 3.01 dB above the DSB one for equal sideband gains. With 13.75 dB DSB (16.76 dB SSB), a 4 dB LNA needs 14.99 dB of gain for the receiver to reach 6 dB (`make friis`, amrel/friis.py, from the sign-off record).

## Bleed sweep

The bleed fraction b is a parameter of the top level. `make bleed-sweep` runs conv, compress, noise, the model bench and the bias bench at b = 0, 0.05, 0.10, 0.15, 0.20 and 0.25, at typical with the core extracted, and writes doc/bleed_sweep.md, which names every run.

| b | Gain (dB) | Gain at -12 dBm (dB) | Compression (dB) | DSB NF, estimate (dB) | Model IIP3 (dBm) |
|---|---|---|---|---|---|
| 0 | 10.18 | 9.58 | 0.61 | failed | -0.11 |
| 0.05 | 10.18 | 9.72 | 0.46 | 14.18 | 1.41 |
| 0.10 | 10.18 | 9.79 | 0.39 | 14.07 | 2.20 |
| 0.15 | 10.16 | 9.81 | 0.35 | 13.96 | 2.71 |
| 0.20 | 10.13 | 9.80 | 0.33 | 13.85 | 2.61 |
| 0.25 | 10.09 | 9.76 | 0.33 | 13.74 | 2.55 |

The small-signal gain hardly moves with b (10.18 to 10.09 dB). What the bleed buys is large-signal behaviour: the compression at -12 dBm falls from 0.61 to 0.33 dB and the model's intercept rises by 2.7 dB up to b = 0.15, while the noise estimate falls by 0.4 dB. The noise run at b = 0 stops at one frozen phase ('timestep too small', with the HBT self-heating near zero current), and the sweep records it as failed.

![Bleed sweep](curves/bleed_sweep.png)

## Layout

The core is drawn by layout/amrel_core.py from the kit's PCells and the kit's npn13G2 cells. The quad is a common-centroid cross-quad, the Gm devices and tail segments are interleaved about the axis of symmetry, and the differential wires are mirrored. `signoff run signoff/amrel_core.toml` finds no DRC error and an LVS match, and the extracted core meets core_gain (at least 3 dB) at every corner and both temperature ends, 4.94 dB at worst (slow, 125 C).

![Core layout](amrel_core_layout.png)
