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
| vdd | supply | 2.3 to 2.8 V, 2.5 V nominal. The supply may rise from zero in 30 ns or more, and must have settled before the reference arrives. |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | 57 to 64 GHz, AC-coupled, about 33 - j29 ohm differential at 60 GHz |
| lo_p, lo_n | input | 7 dBm available from 50 ohm through an L match, AC-coupled, about 109 - j24 ohm differential at 59.9 GHz. The LO reaches the pins at about 1.04 V peak differential. Its amplitude must rise over at least 200 ps when it is switched on. An LO at full amplitude from its first cycle takes an LO buffer follower above 1.6 V with fast transistors and wcs passives at 2.8 V and -40 C. |
| if_p, if_n | output | 100 MHz, emitter followers at 1.2 V common mode (typical), for 2 kohm in parallel with 0.5 pF, differential |
| iref | input | 100 uA into the pin. The pin sits at 1.84 V at typical, 1.59 V at fast and 125 C, and 2.03 V at slow, -40 C and 2.3 V, so the source needs 0.27 V of compliance below vdd. The reference must arrive after the supply has settled, as in the startup row. A reference that rises with the supply while the LO is present takes the LO buffer's followers above 1.6 V when cold. The circuit stays within its ratings while the reference is absent, with or without the LO. |

The port impedances are from the model bench's AC run of the whole circuit at typical (`signoff sim signoff/amrel.toml model --corner typical`, extracted core).

## Supply window

The lowest supply is set by the headroom of the stack of tail, transconductor, quad and load at slow and -40 C, where Vbe is near 0.95 V. The budget gives 0.45 V for the tail and its emitter rppd, 0.04 V of rsil, 0.70 V for the Gm pair with the 2 f_LO ripple of the quad emitters, 0.60 V for the quad at the LO peak, 0.11 V of IF swing at -12 dBm and at most 0.40 V across the loads. These add up to 2.30 V. At 2.3 V and slow, -40 C the circuit still gives 10.45 dB of gain and compresses by 0.52 dB at -12 dBm.

The highest supply is set by the 1.6 V collector-emitter rating. An LO buffer follower comes closest at the LO peak in every run of the vce bench, and the project row vce_2v8 holds every bipolar at 2.8 V, both temperature ends and every corner, with 1.59 V at worst (slow, -40 C). In the startup row the supply rises from zero in 30 ns and the reference arrives 20 ns after the end of the ramp, and the largest collector-emitter voltage is then 1.48 V (fast, -40 C). The reference must arrive after the supply has settled in this way. One that rises with the supply while the LO is present takes the LO buffer's followers above 1.6 V at the top of the ramp when cold.

The circuit also stays within its ratings while the reference is absent. At 2.8 V with the reference absent the stack settles to a state whose largest collector-emitter voltage is 1.47 V with the LO present (row startup_noref, fast, 125 C), and a 30 ns ramp to 2.8 V with neither the reference nor the LO reaches 1.59 V (row startup_noref_ramp, fast, 125 C). In both the quad line's mirror, behind its hv NMOS cascode, comes closest.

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
| Conversion gain, 60 GHz, 27 C | at least 6 dB | 10.07 dB | - | - | extracted core | conv |
| Conversion gain, -40 and 125 C | at least 3 dB | 7.42 dB | 5.25 dB | 8.50 dB | extracted core | conv |
| Gain spread, 57 to 64 GHz | at most 3 dB | 0.39 dB | - | - | extracted core | spread |
| Gain change at -12 dBm | at most 1 dB | 0.50 dB | 0.55 dB | 0.52 dB | extracted core | compress |
| Gain change at -12 dBm, 8 samples, -40 C | at most 1 dB | - | - | 0.55 dB | extracted core with mismatch | compress |
| LO-to-IF isolation, 8 samples | at least 30 dB | 101.3 dB | 103.1 dB | 99.8 dB | extracted core with mismatch | iso |
| Supply power, 2.5 V, 27 C | at most 32 mW | 31.37 mW | - | - | extracted core | conv |
| Largest VCE at any instant | at most 1.6 V | 1.54 V | 1.50 V | 1.56 V | extracted core | compress |
| Largest VCE at 2.8 V | at most 1.6 V | 1.58 V | 1.59 V | 1.57 V | extracted core | vce |
| Bleed against b, -40 to 125 C | at most 10% | 0.56% | 0.70% | 0.39% | extracted core | bias |
| Bleed against b, 8 samples | at most 10% | 4.69% | 4.24% | 5.49% | extracted core with mismatch | bias |
| Tail overshoot after a reference step | at most 20% | 0.024% | 0.0029% | 0.041% | extracted core | stability |
| Largest VCE during start-up | at most 1.6 V | 1.43 V | 1.40 V | 1.48 V | extracted core | startup |
| Largest VCE, reference absent, 2.8 V | at most 1.6 V | 1.44 V | 1.40 V | 1.47 V | extracted core | startup_noref |
| Largest VCE, ramp to 2.8 V without reference or LO | at most 1.6 V | 1.53 V | 1.57 V | 1.59 V | extracted core | startup_noref_ramp |
| IIP3 | at least -3 dBm | 2.40 dBm | - | - | model | model |
| Model gain against transistors | at most 1 dB | 0.38 dB | 0.27 dB (0.39 dB at 125 C) | 0.60 dB | model against extracted core | model |
| DSB noise figure (stretch, estimate) | at most 13 dB | 13.58 dB | - | - | extracted core, estimate | noise |

The plan puts most of the loss at 125 C on the rsil degeneration, which rises by about 31% from 27 to 125 C. The slow corner at 125 C is the one that sets the gain margin, with 2.25 dB over its row. At -12 dBm the quad keeps its least current over the Gm swing at fast and -40 C, where the quad's mean current is 15% short of the largest Gm swing (compress, sign-off run), so compression there is also held over 8 mismatch samples.

The LO followers discharge the quad bases through 470 ohm rppd pull-downs. At 125 C they stay on over the LO cycle, but for 2.6% of it at slow, and the quad bases see 0.25 V peak differential at slow and 125 C. When cold a follower carries less than a tenth of its standing current for 10.7% (fast), 17.2% (typical) and 21.5% (slow) of the cycle (compress, sign-off run). The gain there is 10.4 to 13.0 dB, so no row is at stake, and the item stays open in signoff/pending.

The IF output's DC offset over the isolation samples is -40.8 to +84.3 mV, differential (iso bench, 24 samples), so the next stage must be AC-coupled or trimmed.

Extraction is capacitance only. On the schematic core at slow, 125 C, 50 pH in each Gm collector line to the quad emitters and 30 pH in each quad base line raise the gain from 7.44 to 8.75 dB, and the 50 pH lines alone to 8.54 dB (`signoff sim` with a copy of the conversion deck, run by hand). The line inductance that the extracted figures leave out is therefore more likely to raise the gain than to lower it.

## Curves

The curves come from `make curves` (doc/curves/curves.md names each run folder), with the core extracted and the other blocks as schematics. They were run on the present circuit, each point a transient at a largest step of 0.4 ps, the step that holds for the conversion deck in the step study (doc/step_study.md).

Gain against RF frequency at typical, -40 dBm, with the LO 100 MHz below the RF. The gain falls from 10.23 dB at 57 GHz to 9.84 dB at 64 GHz.

![Gain against RF frequency](curves/gain_frequency.png)

Gain against RF input power at typical, 60 GHz. The input 1 dB compression point is -8.1 dBm. At -12 dBm, the top of the specification's range, the gain is 0.37 dB below its small-signal value.

![Gain against input power](curves/gain_power.png)

Gain over temperature at each corner. Fast and typical stay above 7.4 dB, and slow at 125 C is the lowest point at 5.25 dB.

![Gain over temperature](curves/gain_temperature.png)

## Model

model/amrel.va is a Verilog-A model of the whole mixer, compiled by OpenVAF (`make model`), with the same nine pins as the circuit, so that it runs in the same fixtures. It reads as follows, with v_rf and v_lo the differential port voltages.

| Part | Equation | Fitted from |
|---|---|---|
| RF port | i = g_rf v_rf + c_rf dv_rf/dt | AC run of the whole circuit at 60 GHz |
| LO port | i = g_lo v_lo + c_lo dv_lo/dt | AC run of the whole circuit at 59.9 GHz |
| LO limiter | v_q = v_limit tanh(v_lo / v_knee), through two equal poles at lo_pole | quad-base fundamental and third harmonic at LO powers of 1, 4, 7 and 10 dBm |
| Transconductor | i_gm = a1 v_rf + a3 v_rf^3 + a5 v_rf^5 | 60 GHz current through a static quad at -40, -16, -10 and -6 dBm from the 50 ohm source |
| Quad | i_if = i_gm s(v_q / v_switch), s(x) = [ln cosh k(x + 1) - ln cosh k(x - 1)] / 2k | v_switch and k from the RF transfer against static quad base offsets |
| Load and IF filter | r_load in parallel with c_load, differential | AC run at the quad collectors at 100 MHz, IF buffer attached |
| IF followers | gain_follower into r_out | AC runs at 100 MHz with and without the next stage |

The model bench (`signoff sim signoff/amrel.toml model --corner NAME`) makes these block runs at each corner through the sign-off's netlists, fits the parameters with numpy and scipy, and then runs the model in bench/conv.spice beside the transistors, in the same deck. No parameter comes from a conversion run. At typical the fit gives a1 = 9.28 mA/V, a3 = -62.5 mA/V^3, v_switch = 152 mV, k = 4.47, v_knee = 336 mV and v_limit = 1.40 V ahead of poles at 30 GHz.

| Corner | Model gain | Transistor gain | Gain error | RF amplitude error | Model IIP3 |
|---|---|---|---|---|---|
| typical | 9.68 dB | 10.07 dB | 0.38 dB | 0.18 dB | 2.40 dBm |
| slow | 10.18 dB | 10.45 dB | 0.27 dB | 0.22 dB | 2.20 dBm |
| fast | 7.90 dB | 8.50 dB | 0.60 dB | 0.11 dB | 3.54 dBm |
| slow, 125 C | 4.87 dB | 5.25 dB | 0.39 dB | 0.09 dB | 4.12 dBm |

The model reads below the transistors at every corner. A run by hand at typical with the quad bases driven by an ideal 314 mV sine gave 0.32 dB more than the static transfer predicts, so most of the difference is the quad's switching at 60 GHz, which a static curve cannot show. The model_fit fault plants a load 24% low in a copy of the fit, and the gain error then reads 2.74 to 2.82 dB at the three corners.

The model's IIP3 comes from two tones at 60.00 and 60.01 GHz through the 50 ohm source, at -25 and -20 dBm of available power a tone, with the slopes checked. The transistors' own two-tone run at typical (`make twotone`, doc/twotone.md, 38 minutes on one core, extracted core) gives 1.46 dBm on the present circuit. Both are above the -3 dBm row and the 0 dBm stretch level.

The short_degeneration fault draws the Gm rsil a tenth as long. The model's IIP3 then falls to -1.32 dBm at typical, which still meets -3 dBm, so that entry is listed as not caught. The same slip takes the gain change at -12 dBm past 1 dB at every corner when cold, and its second entry against the compression row catches it.

## Noise and the receiver budget

ngspice has no periodic noise analysis, so the noise figure is an estimate. The noise bench freezes the circuit at 16 phases of the LO, drives the quad bases of a frozen copy with the levels that its own transient shows, and runs .noise at 100 MHz at each phase. The frozen copy's RF port presents the source impedance that the match gives at 60 GHz (21.7 + j7.4 ohm a leg behind the coupling cap), and the source's own noise there is the reference for the noise figure. The bleed sources' flicker noise is left out, since the quad chops it away from the IF, and their white noise is counted as the frozen phases carry it.

At typical the estimate is 13.58 dB DSB (sign-off run, extracted core), against the 13 dB stretch level. The bleed sources make 2.4% of the output noise. The frozen source part is 1.66 dB above what the 60 GHz conversion gain implies, because a 100 MHz frozen run sees none of the loss in the Gm and at the quad emitters at 60 GHz. The estimate is therefore optimistic for the noise added after the Gm, by about 0.6 dB by hand.

The receiver wants one sideband, so its budget uses the SSB noise figure, 3.01 dB above the DSB one for equal sideband gains. With 13.58 dB DSB (16.59 dB SSB), a 4 dB LNA needs 14.82 dB of gain for the receiver to reach 6 dB (`make friis`, amrel/friis.py, from the sign-off record).

## Bleed sweep

The bleed fraction b is a parameter of the top level. `make bleed-sweep` runs conv, compress, noise, the model bench and the bias bench at b = 0, 0.05, 0.10, 0.15, 0.20 and 0.25, at typical with the core extracted, and writes doc/bleed_sweep.md, which names every run. The sweep below is of the present circuit, 30 runs with none failed.

| b | Gain (dB) | Gain at -12 dBm (dB) | Compression (dB) | DSB NF, estimate (dB) | Model IIP3 (dBm) |
|---|---|---|---|---|---|
| 0 | 10.21 | 9.35 | 0.86 | 14.03 | 2.29 |
| 0.05 | 10.20 | 9.55 | 0.65 | 13.94 | 0.27 |
| 0.10 | 10.18 | 9.67 | 0.51 | 13.84 | 1.62 |
| 0.15 | 10.16 | 9.73 | 0.43 | 13.75 | 2.47 |
| 0.20 | 10.12 | 9.73 | 0.39 | 13.66 | 2.53 |
| 0.25 | 10.07 | 9.70 | 0.37 | 13.58 | 2.40 |

The small-signal gain hardly moves with b (10.21 to 10.07 dB). What the bleed buys is large-signal behaviour. The compression at -12 dBm falls from 0.86 to 0.37 dB, and the noise estimate falls by 0.45 dB. The model's intercept does not follow b smoothly. At b = 0 its fit misses the agreement rows against the transistors (doc/bleed_sweep.md), so its 2.29 dBm there is not a figure of the circuit, and from 0.05 to 0.20 it rises from 0.27 to 2.53 dBm. The noise run at b = 0 now completes at every frozen phase.

![Bleed sweep](curves/bleed_sweep.png)

## Layout

The core is drawn by layout/amrel_core.py from the kit's PCells and the kit's npn13G2 cells. The quad is a cross-quad with each IF output's pair on a diagonal, the rsil degeneration is a common-centroid square, and each pair of differential wires swaps levels at the axis so that the two halves mirror each other. `signoff run signoff/amrel_core.toml` finds no DRC error and an LVS match, and the extracted core meets core_gain (at least 3 dB) at every corner and both temperature ends, 5.25 dB at worst (slow, 125 C).

![Core layout](amrel_core_layout.png)


## Quadrature pair

AMREL_IQ puts two AMREL cores, I and Q, on one RF port and one LO chain, so that a receiver can reject its image in baseband. Both cores are the drawn core, and one amrel_bias serves both cores and both limiters.

The LO port is terminated by an RC-CR splitter (amrel_lo_quadrature) and driven by the source's sine through an L match. Each side couples in through about 400 fF. The low-pass branch is a 44 ohm rppd into 59 fF of cap_cmim to vss, and the high-pass branch is 59 fF into 44 ohm to vb_lo. The low-pass shunt capacitance equals the high-pass series capacitance, and each of the four outputs has the same 2 kohm rppd to vb_lo, which also biases the limiter bases. With equal loads both outputs share one pole, so they stay 90 degrees apart whatever the limiters' input capacitance. Their amplitudes are equal at 62 GHz at typical, which the slow passives pull to about 50 GHz and the fast ones push to about 77 GHz. The splitter's port is about 41 - j58 ohm at 59.9 GHz, and its L match puts 95.4 pH on the port side and about 32 fF on the source side.

Each splitter output drives a limiter (amrel_lo_limiter), which is the single mixer's LO pair with its 240 ohm loads and its followers with 470 ohm pull-downs, without the input coupling and termination. Its tail is four Nx = 5 devices, which average four mismatch draws. Each limiter drives its core's quad bases through about 300 fF and 100 um of line.

The top level carries the estimated lines as 0.5 pH and 0.1 fF per um, 70 um from the RF pads to each core and 30 um and 100 um on each LO path, drawn equal for I and Q. Two 20 by 20 um MIM capacitors take the Gm base line to vdd, as much as the two cores hold to vss, so that the line follows a fast supply ramp (doc/design_notes.md).

| Block | Supply current at typical |
|---|---|
| Each core | 4.02 mA |
| Each limiter | 7.30 mA |
| Each IF buffer | 0.71 mA |
| Bias | 0.46 mA |
| Whole pair | 61.57 mW at 2.5 V |

The figures below are the worst over the temperatures and samples that each row names, from the pair's sign-off in the fresh-clone `.ci/run` that the README names, with both cores extracted and the other blocks as schematics. The LO rows come from short LO-only runs of the whole pair (iq_lo) at the quad-base pins of both cores, and the IF rows from full conversion runs (iq_conv), where the cores' own mismatch enters.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Gain of the weaker path, 27 C | at least 6 dB | 12.87 dB | - | - | iq_conv |
| Gain of the weaker path, -40 and 125 C | at least 3 dB | 10.18 dB | 7.84 dB | 11.18 dB | iq_conv |
| Largest VCE at -12 dBm, -40 and 125 C | at most 1.6 V | 1.614 V | 1.535 V | 1.658 V | iq_compress |
| Tail overshoot after a reference step | at most 20% | 0.14% | 0.02% | 1.34% | iq_stability |
| Largest VCE during start-up | at most 1.6 V | 1.519 V | 1.555 V | 1.481 V | iq_startup |
| Supply power, 2.5 V, 27 C | at most 64 mW | 61.57 mW | - | - | iq_conv |
| Gain change at -12 dBm, either path | at most 1 dB | 0.25 dB | 0.28 dB | 0.26 dB | iq_compress |
| LO phase departure, 59.9 GHz, 8 samples | at most 3 degrees | 3.68 degrees | 2.90 degrees | 4.44 degrees | iq_lo |
| LO phase departure, 56.9 and 63.9 GHz | at most 3 degrees | 0.55 degrees | 1.65 degrees | 0.80 degrees | iq_lo |
| LO amplitude imbalance, 59.9 GHz, 8 samples | at most 0.5 dB | 0.26 dB | 0.39 dB | 0.39 dB | iq_lo |
| LO amplitude imbalance, 56.9 and 63.9 GHz | at most 0.5 dB | 0.04 dB | 0.09 dB | 0.17 dB | iq_lo |
| Image rejection from the LO, 59.9 GHz, 8 samples | at least 25 dB | 29.46 dB | 30.61 dB | 27.96 dB | iq_lo |
| Image rejection from the LO, 56.9 and 63.9 GHz | at least 25 dB | 45.56 dB | 36.29 dB | 38.34 dB | iq_lo |
| Weaker limiter input, 56.9 and 63.9 GHz | at least 0.3 V | 0.518 V | 0.456 V | 0.498 V | iq_lo |
| IF phase departure, -40 and 125 C | at most 3 degrees | 0.43 degrees | 0.68 degrees | 2.76 degrees | iq_conv |
| IF phase departure, 8 samples | at most 3 degrees | 5.68 degrees | - | - | iq_conv |
| IF amplitude imbalance, -40 and 125 C | at most 0.5 dB | 0.02 dB | 0.10 dB | 0.02 dB | iq_conv |
| IF amplitude imbalance, 8 samples | at most 0.5 dB | 0.63 dB | - | - | iq_conv |
| Image rejection at the IF, -40 and 125 C | at least 25 dB | 48.30 dB | 41.54 dB | 32.38 dB | iq_conv |
| Image rejection at the IF, 8 samples | at least 25 dB | 24.24 dB | - | - | iq_conv |

Without mismatch the pair meets every quadrature row at 57, 60 and 64 GHz at every corner, and with the RF above the LO the I output leads the Q output. Four rows over the mismatch samples miss, all by sample 2: the LO phase at the quad bases at typical and fast, and the phase, amplitude and image rejection at the IF at typical, where the cores' own mismatch adds to the LO's. The largest VCE at -12 dBm misses at fast and typical when cold, by the I limiter's follower in the first LO period after the bench switches the 7 dBm LO on at full amplitude. From 2.5 ns on that follower peaks at 1.48 V, and a copy of the LO bench with the LO rising over 200 ps peaks at 1.51 V, so the LO source must rise over at least 200 ps. signoff/pending lists each of these with its figure, and doc/attempts/ holds the attempts.

The pair's start-up fails at 2.8 V and -40 C with typical transistors. The I limiter's input pair passes 1.6 V at the top of the supply ramp, before the reference arrives, with the LO rising over 200 ps as well as with the LO switched on at once. The iq_startup row runs each corner at its own supply only (2.5 V at typical), so its worst figure above does not cover this case. signoff/pending lists it under crossings, and no repair has been made.

The curves come from `make iq-sweep` (doc/iq_sweep.md names every run), the LO bench at 56.9, 59.9 and 63.9 GHz at each corner over 8 mismatch samples and one run without mismatch.

![Phase departure and amplitude imbalance against frequency](curves/iq_sweep_quadrature.png)

![Image rejection against frequency](curves/iq_sweep_image_rejection.png)
