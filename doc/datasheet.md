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
| amrel_lo_buffer | coupling caps and tapped termination, limiting npn pair with rppd loads, emitter followers, coupling caps to the quad bases |
| amrel_if_buffer | npn emitter followers with a shared collector drop |
| amrel_bias | reference diode with a base-current helper, rppd dividers for the quad, LO pair and Gm base lines, the bleed reference |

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

RESULTS

## Curves

CURVES

## Model

MODEL

## Noise and the receiver budget

NOISE

## Bleed sweep

BLEED

## Layout

The core is drawn by layout/amrel_core.py from the kit's PCells and the kit's npn13G2 cells. The quad is a common-centroid cross-quad, the Gm devices and tail segments are interleaved about the axis of symmetry, and the differential wires are mirrored. `signoff run signoff/amrel_core.toml` finds no DRC error and an LVS match, and the extracted core meets core_gain (at least 3 dB) at every corner and both temperature ends, 4.94 dB at worst (slow, 125 C).

![Core layout](amrel_core_layout.png)
