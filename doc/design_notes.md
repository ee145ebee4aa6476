# AMREL design notes

Each entry is a design failure met while sizing the first circuit, with its cause and the fix that went in. Figures are from the schematic with the kit's models, run by hand in ngspice or with `signoff sim`, at the corner named.

## Departures from the plan

The circuit keeps the plan's blocks, ports and sense scheme. It departs in these points, each for a reason given in the entries below it:

- The bleed is a quarter of the tail current (b = 0.25), the top of the planned range, since it helps the slow corner at 125 C. b is a parameter of the top level, from 0 to 0.25. It sizes the bias PMOS diode that the bleed sources copy five to one, and at b = 0 the bleed line is strapped to vdd so that the sources are off with every core size unchanged.
- 16 ohm of rsil a side and 310 ohm loads, against 22 and 220 ohm.
- An Nx = 1 quad, an LO pair with a 2 mA tail, and 2.5 mA LO followers; the IF followers run at 0.35 mA.
- The LO termination is tapped, so the LO pair sees half of the 0.5 V a side, and a common drop feeds the LO loads and followers.
- There is one npn bias line, vb_tail. The follower loads are rppd resistors rather than npn sinks, and the bleed reference is an npn copy of the tail on vb_tail with an hv NMOS cascode, so vb_sink is gone.
- The quad base line is a mirrored copy of the reference in an rppd from vdd. The LO pair and Gm base lines come from rppd dividers on vdd rather than from mirrors of the reference, so the stack stays divided when the reference is absent.
- The reference current is 100 uA, and the reference diode's base current comes from an sg13_hv_nmos helper rather than an npn.
- The noise bench leaves out the LO buffer's own noise. With the two quad pairs carrying equal DC currents it cancels to first order at the IF, and at 100 MHz the coupling capacitors keep it off the quad bases.

The hv MOS devices are simulated with the junction areas that the kit's subcircuit estimates from w and ng (as and ad left at zero, read in the kit's model file). The only MOS drains near a 60 GHz node are the bleed sources', and they sit behind their sense segments.

## Weak LO drive at the quad bases

The first LO buffer had 1 mA Nx = 2 followers, Nx = 5 sinks and an Nx = 2 quad. Only 0.12 V peak differential reached the quad bases at typical, against 0.33 V at the pair collectors, and the gain was 5.2 dB.

Cause: at 60 GHz the follower's output impedance is its load resistance divided by a current gain of about 3, and it drove about 50 fF of quad base, sink collector and wiring. The follower was also short of current to slew that load.

Fix: an Nx = 1 quad, Nx = 1 followers at 2 mA and Nx = 2 sinks. The quad bases now see 0.26 V at typical and 0.20 V at slow and 125 C.

## Gain at slow and 125 C

With 22 ohm of rsil a side the slow corner at 125 C gave 2.7 dB, against 3 dB.

Cause: rsil rises by 31% and V_T by 33% from 27 to 125 C, and the quad switches more slowly when hot. The quad alone lost 3 dB against typical.

Fix: 16 ohm of rsil a side, 280 ohm loads, a bleed of a quarter of the tail current and the stronger LO followers above. Power was kept near 29 mW by a 100 uA reference and 0.6 mA IF followers. Compression at -12 dBm stays below 0.6 dB at every corner.

## VCE of the LO pair and its tail

With 0.5 V a side at the pair bases, the pair saw 1.65 V VCE at the LO zero crossings already at 2.5 V, and any bias window that fixed it put the tail over 1.6 V at the LO peaks.

Cause: the full port swing rides on the common emitter, so the off device and the tail share vdd minus the tail's emitter drop.

Fix: the 100 ohm termination is made of two 25 ohm segments a side and the pair bases tap the middle, so the pair sees half the swing. A 45 ohm common drop feeds the loads and followers, and vb_lo sits 0.8 V below vdd. The largest VCE in the buffer is now 1.54 V at slow and -40 C.

## VCE of the bias mirrors

Mirror outputs that load a node near vdd (the quad and LO base lines, the PMOS reference) and beta helpers with their collectors on vdd reached 1.9 to 2.4 V at 2.8 V.

Fix: series rppd in those collectors, and an sg13_hv_nmos base-current helper on vb_tail, since a MOS has no 1.6 V limit.

## Sink line headroom when cold

A beta helper on vb_sink needs two base-emitter drops plus the 0.46 V emitter drop under its PMOS feed, 2.35 V at -40 C, more than the 2.3 V supply.

Fix: vb_sink is a plain diode-connected Nx = 3 device at 0.3 mA. The sinks' base current is then 2 to 3% of its current, which the bleed reference (a copy of that diode) inherits.

## Tail current at the slow corner

Without a helper on vb_tail, the base current of 6.4 mA of tails took a quarter of the 100 uA reference at slow and 125 C, where beta is lowest. The gain there fell by 1.5 dB.

Fix: the hv NMOS helper above. The reference pin then sits one MOS gate voltage above vb_tail, 1.94 V at 2.3 V and -40 C.

## Quad current figure

The first compress post step took the smallest current of any one quad device. A switching device reaches near zero every half period, so the figure said nothing about cut-off.

Fix: the figure is the smallest current of each quad pair, which is the Gm collector current less the bleed.

## Bleed fraction over temperature

With the bleed reference a plain copy of the sink line diode, the bleed read 2 to 8% below its set fraction, lowest at slow and 125 C.

Cause: the base current of the 5.2 mA of follower sinks comes out of the sink line diode, whose copy sets the bleed, and beta is lowest at the slow corner.

Fix: the bleed reference's emitter segment is 4% shorter than the diode's, which centres the error. The bias bench now reads at most 4.5% at slow and 125 C.

## Bias collapse without the reference

With the reference absent or late, every bias line fell to zero while the loads held the collectors near vdd. The review of the first circuit found 13 of the 30 bipolars above 1.6 V at 2.8 V with no reference (the quad-line mirror, the Gm pair, the LO tail, the follower sinks and two bias copies).

Cause: the quad and LO base lines were a mirror's drop below vdd, so without current they rose to vdd, and the sinks and the Gm bases took their bias from the reference alone. A device that is off with its collector at vdd and its emitter at ground sees the whole supply.

Fix:
- The quad and LO pair base lines are an rppd divider on vdd (0.87 and 0.67 of vdd), and the Gm base line is fed from vdd through 11 kohm into its diode. These lines no longer depend on the reference.
- The LO and IF followers drive rppd loads instead of npn sinks, so there is no sink device left to stand off vdd.
- A 5 kohm rppd from the LO pair emitters to ground keeps the pair conducting when its tail is off.
- The bleed reference npn has an hv NMOS cascode with its gate on vb_lo, which holds its collector near 1.5 V when the reference is absent.

By hand in ngspice (operating point, and a 3 ns transient with the LO on), the largest VCE with no reference is 1.50 V (QM1, fast, 2.7 V, 125 C) and 1.56 V at 2.8 V.

## Start-up transients

The first start-up runs ramped the supply in 5 ns and brought the reference in at 30 ns. The LO pair then reached 2.04 V VCE at the end of the ramp, and the reference diode QR reached 1.62 V while the bias came up (fast, -40 C).

Cause: the LO pair bases hang on the vb_lo divider, which sees about 1 pF of coupling and decoupling capacitance and lags a ramp of 0.5 V/ns by several hundred millivolts, while the pair collectors follow vdd. When the reference arrives, the reference node charges its 1 pF until the helper turns the tails on, and it overshoots its final level while QR is still short of current.

Fix: an hv NMOS cascode on QR with its gate on vb_lo, as on the bleed reference, which holds QR's collector below vb_lo. The supply ramp of the start-up bench is 30 ns (0.09 V/ns at 2.7 V), which the datasheet states as the fastest supply ramp, and the reference arrives 20 ns after the ramp ends.

## Quad emitters floating to vdd

With the divider lines in place, the operating point without the reference still put the quad emitters at 2.67 V at 2.7 V, and the Gm pair at 1.64 to 1.70 V VCE.

Cause: with the tail off nothing drains the quad emitters. The off bleed sources still leak into them, and the node charges up to vdd.

Fix: a 10 kohm rppd from the tail node to ground. Without the reference the Gm pair then runs as a follower from the Gm base line and drains the quad emitters, which sit a Vbe below the quad bases. In normal operation it adds about 50 uA to the 4 mA tail.

## Helper loop ringing

The base-current helper (hv NMOS follower onto vb_tail, closed through the reference diode) had 21 to 23 degrees of phase margin, and a 5% step of the reference made the tail current overshoot by more than 50%.

Fix: 1 pF of cap_cmim on the reference node, which makes it the dominant pole of the loop.

## Bleed reference

The bleed reference is now an npn on vb_tail with the same emitter segments as the tail, one fortieth of it, feeding the bleed PMOS diode through its cascode. The former chain (PMOS line, sink line diode and a second npn) is gone, and the bias bench reads at most 0.80% of bleed error with the core extracted (slow, 125 C), against 4.5% on the first circuit.

## Bias line settling

Starting the LO at t = 0 steps the base currents of the LO pair and the quad, and the base lines then settled over several nanoseconds, into the 5 to 15 ns window.

Fix: the divider that sets the quad and LO base lines runs at 200 uA, and their decoupling caps are 12 by 12 um. The remaining drift of vb_lo at slow and 125 C is 5 mV between 5 and 15 ns with a time constant near 4 ns, which follows the self-heating of the LO pair. It is common to both sides.

## Gain when hot on low-resistance passives

At the crossing of slow transistors with bcs resistors and capacitors at 125 C the gain came to 3.85 dB on the first circuit's schematic (`make crossings`), little room for the core's wiring.

Fix: 310 ohm loads instead of 280 ohm, which gave 5.56 dB on the schematic. With the core extracted and 6 fF of estimated wiring on each LO line between the blocks the crossing fell to 4.23 dB, because the quad bases are the most sensitive nodes. 240 ohm LO pair loads instead of 160 ohm raise the LO swing at the quad bases when hot, and the crossing now gives 4.78 dB with the core extracted (`make crossings`).

## Operating point notices

Every operating point away from 27 C prints 'The temperature limiting function received NaN' once and then completes by gmin stepping. A single diode-connected npn13G2 fed by a resistor does the same at 125 C, so it comes from the kit's HBT self-heating network in ngspice, not from this circuit. The notice does not change the solution. The 'singular matrix' on the reference node is gone, since the reference now arrives through a PMOS source in the bench.

## IF follower VCE at a crossing

At fast transistors with wcs resistors and capacitors, 2.7 V and -40 C, the IF follower reached 1.591 V VCE at -12 dBm (`make crossings`), 9 mV short of the rating.

Cause: its VCE is the load drop plus a cold base-emitter voltage plus the IF swing, and all three are largest there with the 310 ohm loads.

Fix: the two followers share a 125 ohm rppd from vdd to their collectors, which takes 0.15 V off. The same crossing now gives 1.54 V.

## Noise estimate with an open RF port

The frozen copy of the noise bench ran .noise at 100 MHz, where the core's coupling caps leave the RF port open. The termination's noise reached the Gm bases unloaded, the bleed sources' flicker noise was counted at full weight, and the estimate read 15.9 dB DSB.

Cause: a small-signal run at the IF sees none of the 60 GHz source impedance that the match presents, and the quad's chopping of low-frequency noise is invisible at DC bias points.

Fix: the frozen port now presents the match's 60 GHz source impedance (21.7 + j7.4 ohm a leg behind the coupling cap, found at run time from the fixture), the source's own noise is counted there, and the bleed sources' flicker part is left out. The estimate is 13.75 dB (`signoff sim signoff/amrel.toml noise --corner typical`, extracted core). It is optimistic for the noise added after the Gm, because the frozen source part is 1.7 dB above what the 60 GHz conversion gain implies. Correcting only that part by hand gives about 14.4 dB.

## Degeneration and the intercept

Drawing the Gm rsil a tenth as long (the short_degeneration fault) was expected to fail the IIP3 row. The model's intercept falls from 2.46 to -1.52 dBm at typical, which still meets -3 dBm.

Cause: each Gm emitter sees the rsil (about 16 ohm a side) in series with re and the kit's emitter resistance, about 18 ohm together. A tenth of the rsil takes the total from about 34 to 20 ohm. The model bench fits 47% more transconductance and a cubic term 3.9 times larger, so the intercept falls by 4 dB.

Fix: none in the design, since the IIP3 row is met with margin and weakening the circuit so that the fault fails is not allowed. The fault stays in signoff/amrel.toml against the IIP3 row and is listed in signoff/pending as not caught. Its -1.52 dBm would miss the 0 dBm stretch level, but signoff judges no stretch row under a fault, so that cannot stand in for it.

## Mismatch draws moved by the b = 0 copies

With b as a top-level parameter, the bleed_mismatch samples at b = 0.25 changed (worst 4.34% became 4.97%) although the circuit was the same.

Cause: ngspice expands the instances of an .if branch even when it is not taken, so the b = 0 copies of the core and bias instances, placed ahead of the LO and IF buffers, shifted every later device's mismatch draw.

Fix: the landed instances keep their places, and the b = 0 copies come after every other instance. The bias bench at b = 0.25 now prints the rows of the landed circuit.

## Conditional devices inside the bias cell

An .if block inside amrel_bias placed its devices at every b under signoff, and the range check stopped every run.

Cause: the cell netlists that signoff writes move every dot line ahead of the devices, so the condition no longer encloses them.

Fix: b reaches amrel_bias only through the sizes of MB. The b = 0 strap and the range check sit in the top level.

## Floating nodes in the noise bench

After the frozen port was added, the sign-off noted that an operating point of the noise bench converged only by ngspice's transient fallback.

Cause: the impedance probes of the frozen port (a copy of the coupling cap fed by an AC test current) left three nodes with no DC path.

Fix: 1 Gohm noiseless resistors to ground on those nodes. The estimate moved from 13.752 to 13.745 dB and the operating points now converge by gmin stepping alone.

## Noise estimate at b = 0

The bleed sweep's noise run at b = 0 stops at frozen phase 8, where one device of each quad pair is fully off: 'Transient op failed, timestep too small', with NaNs from the HBT self-heating network.

Cause: the kit's HBT self-heating stalls near zero current. The frozen copy places the core and bias cells itself, so the top-level strap does not reach it, and at b = 0 it runs with 0.1% of the tail bleeding.

Fix: none in the bench. The sweep recorded the run as failed with its reason. On the present circuit, with its 0.8 ps noise-bench step, the run at b = 0 completes at every frozen phase and gives 14.03 dB (`make bleed-sweep`, doc/bleed_sweep.md), so the stall was not met again, but its cause is unchanged.

## Mismatch draws moved by the redrawn buffer schematics

After the LO and IF buffer schematics were redrawn, the isolation samples moved by up to 1.8 dB (worst 93.57 dB became 93.40 dB, fast, sample 4) and the IF offsets over the same samples changed, although the netlists hold the same devices, nets and sizes.

Cause: xschem writes the devices in the order of the drawing, and the redrawn cells list them in another order, so the fixed seeds give each device another draw. The samples are new samples of the same circuit.

Fix: none needed. The figures in the README, the datasheet and the review table are those of the new draws.

## LO followers cut off on the falling edge

Each LO follower drives about 37 fF at its emitter (the coupling capacitor in series with two quad bases, and the wiring). The 555 ohm pull-downs sank only about their standing current of 1.9 mA, while the falling edge of the LO needs 2.4 mA below the mean at typical and 3.0 mA at fast and -40 C. The followers carried less than a tenth of their standing current for 22% of the LO cycle at typical and 19% at slow and 125 C, and the LO fundamental at the quad bases fell to 0.21 to 0.22 V peak differential there, which set the gain where its row is tightest.

Cause: a resistor pull-down alone has to carry the whole falling-edge charge current, and its current falls with the follower's DC level at low supply and when cold.

Fix: 2u by 2.7u rppd pull-downs, about 2.5 mA at typical, paid for by running the IF followers at 0.35 mA instead of 0.6 mA. Power at typical is 31.4 mW. At slow and 125 C the follower is now cut off for 2.6% of the cycle (2.4% in the run of doc/attempts/lo_follower_cut.md), the quad bases see 0.25 V peak differential and the gain rose from 4.94 to 5.25 dB (compress, core drawn). When cold the followers are still cut off for 10.7 to 21.5% of the cycle (compress, sign-off run), because a pull-down that covers the edge at slow and -40 C would need about 4 mA at typical, well past the power row. A resistor stays, because it stands off vdd while the reference is absent and an npn sink does not. The attempts are in doc/attempts/lo_follower_cut.md, and the cold corners stay in signoff/pending.

## Quad base level from the reference

The quad base line came from an rppd divider on vdd (0.88 vdd), so the quad's collector-emitter voltage followed the supply, while the loads' drop follows the reference current.

Fix: an hv NMOS cascode and a copy of the reference diode (QMQ, 0.1 mA on vb_tail with four sense units) pull 0.1 mA through a 2.9 kohm rppd from vdd, which puts vb_quad 0.30 V under vdd at typical (2.20 V). The load and the quad line's resistor are both rppd carrying currents that follow the reference, so the quad's VCE no longer moves with vdd or the sheet resistance. In operation the mirror alone sets the level. The LO pair line vb_lo keeps its own divider (8 and 17 kohm, 0.68 vdd), which also holds both cascode gates, because the LO stack must stay divided while the reference is absent. Without the reference the quad line rises to vdd, and the stack stays divided by the Gm base line and the LO divider: at typical and 2.5 V the Gm pair then sees 1.08 V and the quad mirror 1.28 V behind its cascode (operating point with the reference at zero).

## Matching of the drawn core

The first drawing put both mix_p quad devices in the upper row and both mix_n devices in the lower row, 7.45 um apart, so a vertical gradient entered the IF offset and the 2 f_LO term twice. The four rsil stood in one row with both p-side units on the left, which is mirror symmetry rather than a common centroid, and the mirrored nets of the extraction differed by up to 2 fF.

Cause: the quad's rows held the IF outputs and its diagonals the qe pairs. Each Gm channel bar ran at one level across the whole row, so each net kept its own level's neighbours, and the vb_rf decoupling capacitor sat beside the gp coupling capacitor only.

Fix: each IF output's pair sits on a diagonal of the quad, each qe pair in a column and each LO line's pair in a row, with the lower row flipped so that both rows face the LO lines. The rsil form two rows of two with each side's pair on a diagonal. Each pair of channel bars swaps levels at the axis in a crossover that gives both nets the same lengths and vias, so the halves of the cell mirror each other with p and n exchanged. The vb_rf decoupling plates are repeated without the MIM under the gn coupling capacitor, which adds 21 fF between vb_rf and vss. The LO feeds are placed by a half turn about the quad's centre rather than by the mirror, which leaves lob_p at 0.15 fF to vb_quad against 0.03 fF for lob_n, while each LO line's total differs by 0.01 fF. The capacitance between the two nets of each pair grew, because the crossovers and the facing LO lines bring them closer.

Extracted capacitance in fF, before from `signoff extract` of the first drawing and after from the core's sign-off run:

| Capacitance | Before, p | Before, n | After, p | After, n |
|---|---|---|---|---|
| qe_p, qe_n total | 17.70 | 19.66 | 18.33 | 18.34 |
| qe_p, qe_n to vss | 8.69 | 9.82 | 9.27 | 9.26 |
| lob_p, lob_n total | 3.21 | 3.21 | 3.21 | 3.22 |
| lob_p, lob_n to vss | 1.48 | 1.49 | 1.34 | 1.40 |
| mix_p, mix_n total | 11.84 | 13.10 | 14.47 | 14.44 |
| mix_p, mix_n to vss | 9.07 | 9.49 | 9.71 | 9.72 |
| gp, gn total | 23.17 | 21.05 | 22.84 | 22.81 |
| gp, gn to vss | 10.05 | 10.78 | 10.27 | 10.26 |
| ge1, ge3 total | 19.26 | 22.84 | 20.47 | 20.49 |
| ge2, ge4 total | 20.35 | 17.70 | 18.50 | 18.51 |
| qe_p to gn, qe_n to gp | 0.48 | 0.00 | 0.01 | 0.02 |
| qe_p to mix_p, qe_n to mix_n | 0.27 | 0.79 | 0.51 | 0.49 |
| qe_p to mix_n, qe_n to mix_p | 0.72 | 0.26 | 0.32 | 0.33 |
| qe_p to lob_n, qe_n to lob_p | 0.56 | 0.92 | 0.41 | 0.41 |
| mix_p, mix_n to vb_quad | 0.70 | 0.19 | 0.38 | 0.38 |
| gp, gn to vb_rf | 1.10 | 0.48 | 0.98 | 0.98 |
| gp to ge1, gn to ge3 | 3.98 | 1.80 | 2.89 | 2.87 |
| qe_p to qe_n | 3.97 | | 4.34 | |
| gp to gn | 2.78 | | 3.54 | |
| lob_p to lob_n | 0.03 | | 0.38 | |
| mix_p to mix_n | 0.28 | | 1.73 | |

The core passes DRC and LVS, quad_strap is still caught by LVS, and core_gain on the extracted core is 4.99 dB at slow and 125 C against 4.94 dB with the first drawing (the core's own sign-off run, with the first LO buffer).


## Model agreement without a conversion run

Once every model parameter came from block runs, the model's gain fell 1.39 dB below the transistors at slow and 125 C (3.55 against 4.94 dB), and 0.45, 0.68 and 0.55 dB below at typical, slow and fast (model bench, the first drawing of the core extracted).

Cause: the tanh limiter put a third harmonic of 23 to 29% of the fundamental on the quad bases, where the LO buffer gives 1 to 6%. The quad's static transfer is also nearly linear out to about 0.15 V and then turns over sharply, which a tanh fits only to within 3 to 9% of its swing. Where the quad-base swing is smallest (222 mV peak differential at slow and 125 C), the two lowered the switching fundamental by 0.9 dB.

Fix: the limiter drives the quad through two equal poles fitted to the third harmonic at the quad bases in the LO drive runs, and the quad steers linearly within plus and minus v_switch with its ends rounded by a sharpness that the same static transfer fits. The agreement was then 0.24 to 0.62 dB at every corner and 0.47 dB at slow and 125 C, with the model below the transistors everywhere. A run by hand at typical with the quad bases driven by an ideal 314 mV sine gave 10.02 dB against 9.70 dB from the static transfer, so most of what remains is the quad's switching at 60 GHz, which a static curve cannot show. At fast the third harmonic at the quad bases (0.9 to 1.4%) is below what the limiter and poles can give, so the pole rests at its lower bound, half the LO frequency.

## Reference absent at the top of the supply

The startup record with a late reference ended at 100 ns, while the bleed-reference npn was still rising (1.383 V at 80 ns, 1.398 V at 100 ns, fast, 125 C, 2.8 V), so the state reached without the reference was never shown.

Cause: the nodes that only leakage holds with the reference absent settle over hundreds of microseconds, far beyond a transient at LO time steps.

Fix: the startup_noref bench takes the DC operating point with the reference absent at 2.8 V, holds it for one second with the LO absent to show that it is at rest (the reference diode's node, held by leakage alone, may move by up to 1 mV), then runs 36 ns with the LO from that point. It counts as settled when every VCE, averaged over each LO period, moves by at most 0.1 mV over the last third of the record, or by at most 1 mV and at most half its move over the middle third, and otherwise the post step fails. On the circuit before the bias and LO follower changes, a one-second ramp with the LO absent ended at the same point at fast and 125 C within 0.01 mV, and a 500 ns ramp with the LO present (`make noref-ramp`, about 50 minutes) agreed with the bench within 0.04 mV for every device that settles inside it. Neither ramp was run again on the present circuit.

## Base lines lagging a fast supply ramp

With neither the reference nor the LO there, a 30 ns supply ramp to 2.8 V at -40 C put the LO pair at 1.70 V (slow), and 1.76 V once the LO pair line had its own 25 kohm divider. The Gm pair reached 1.60 V at the same instant.

Cause: the LO pair base line (vb_lo) is a divider with about 800 fF to vss (its decoupling capacitor and the LO termination's coupling caps), so it lagged the supply by about 4 ns while the LO pair collectors followed it. The Gm base line lags in the same way, while the quad base line, decoupled to vdd, followed the supply at once and took the quad emitters with it.

Fix: the LO pair line's decoupling capacitor (24 by 24 um, 860 fF) goes to vdd, which pulls vb_lo up with the ramp, and the quad base line's capacitor goes to vss, so that the quad line lags with the Gm base line. Both lines stay at LO ground. The ramp with the reference and the LO absent (row startup_noref_ramp) now peaks at 1.45 to 1.59 V over the corners and both temperature ends at 2.8 V.

## The pair's Gm base line lagging the supply ramp

The first run of iq_startup, with the pair's two cores on one bias block, put the Q core's Gm pair at 1.61 V at typical and 125 C and 1.68 V at typical and -40 C, about 30 ns into the ramp (schematic LO chain of a first cut, cores extracted). The single mixer's Gm pair peaks near 1.33 V at typical and 125 C in the same bench.

Cause: each core decouples the Gm base line with 20 by 20 um of MIM to vss, so two cores double the capacitance that the bias block's divider must charge. At the end of the 30 ns ramp vb_rf stood at 0.69 V in the pair against 1.02 V in the single mixer, while the quad base line, and with it the Gm collectors, followed the supply (a 40 ns copy of iq_startup that saves the bias lines, typical, 125 C).

Fix: the pair's top level puts two 20 by 20 um MIM capacitors from vb_rf to vdd, as much as the two cores hold to vss, so that the line follows the ramp in part at once. In that copy the Gm pair's largest VCE at fast and -40 C fell to 1.53 V with one such capacitor and to 1.43 V with two (1.35 V in the single mixer there), and at typical and 125 C to 1.46 V with one. The bias block itself is unchanged, so the single mixer's rows are not touched.

## Limiter delay mismatch in the pair

Over the 8 mismatch samples the LO phase departure at the quad bases reached 4.2 degrees at typical and 4.4 degrees at fast, against 3 degrees, with the first limiter (two Nx = 10 tails, one Nx = 1 device in each other place). Without mismatch the departure stays within 1.5 degrees at every corner and band edge.

Cause: the kit draws one emitter area for each npn instance, with 10% sigma whatever its Nx, so a larger device matches no better. One device 10% larger moves its limiter's LO phase by about 0.15 degrees in the pair, 0.4 in a follower and 0.4 in one of the two tails. The quads load the LO lines too, and each quad device 10% larger moves its core's LO phase by 0.3 degrees. A fixed 0.5 fF on one quad base line moves it by 0.23 degrees, whether the follower output has a 50 ohm series resistor or not. With area draws of our own on these devices and no other mismatch, the limiters alone spread the phase by about 1.3 degrees sigma and the cores' quad and Gm devices by about 1.1.

Fix: the tail is four Nx = 5 devices, which average four draws at no cost in current. Two Nx = 1 devices in each pair and follower position also averaged their draws, but raised the nominal departure at the band edges to 4.0 degrees (slow, 63.9 GHz), since each follower then ran at half its peak-fT current and the pair bases carried twice the load, so those stay single. Sample 2 still departs by 3.7 degrees at typical and 4.4 at fast, and it was the worst sample with every limiter tried, which points at draws in the cores. The phase row over the samples stays open.

## The pair's AM-to-PM at the slow corner

At slow and -40 C the departure is largest at the band edges (1.5 degrees at 63.9 GHz), where the splitter's outputs differ by about 2 dB.

Cause: with ideal sine drive, a limiter driven 1.9 dB weaker than the other leads it by 1.0 degree at slow and -40 C and by 0.5 degree at typical. The follower's falling edge is slew-limited by its pull-down (cut off for 13% of the cycle at typical in an early top level of the pair), so a larger collector swing adds delay. A 4% third harmonic on one limiter input moved the phase by 0.26 degrees at most, so the harmonics of the limiters' own base current do not explain it.

Fix: none in the circuit. The splitter's corner sits at 62 GHz at typical rather than at the band centre, which keeps the slow corner's edge imbalance down. A pair tail of 1.6 mA with 2.8 mA pull-downs and 280 ohm loads, at the same supply current, lowered the LO at the quad bases by 8% without changing either sensitivity, so it was not kept.

## The splitter's bias line

The limiter bases take their bias from vb_lo through the splitter. The cell has no vdd pin, so vb_lo cannot have a capacitor to vdd as in the single mixer's buffer, which pulls it up with a fast supply ramp.

Fix: vb_lo has only about 150 fF to vss in the splitter. The differential return currents of the four outputs cancel on it, so it needs little capacitance at the LO. The low-pass outputs reach vb_lo through their 2 kohm feeds alone, so by estimate they lag it by about 1 ns (2 kohm and about 0.5 pF), and the high-pass outputs follow it through 44 ohm.

## The pair's sign-off past CI's time

A fresh clone's `.ci/run` with the pair's configuration beside the single mixer's and the drawn core's, each starting 20 runs, and the LO sweep beside them, ran 59 minutes on 8 cores and failed. The single mixer's startup, spread and model runs and the pair's conversion and start-up runs each passed signoff's 30-minute limit for a run.

Cause: about 60 runs shared 8 cores, so each run took several times its own CPU time, and the pair's runs spend most of theirs factoring the matrix of two extracted cores and their wiring with Sparse 1.3.

Fix: the pair's configuration solves with KLU, which took 329 s of CPU for 10 iq_lo runs at typical against 537 s with Sparse 1.3, with figures equal to the fifth digit. Each configuration starts at most 8 runs at once, the pair's start-up bench may take 60 minutes a run, and the LO sweep stays a make target. The next fresh-clone `.ci/run` passed in 46.0 minutes, and the pair's longest start-up run took 1,616 s in it. A second one with the same runs and time points took 59.7 minutes, every run about 30% slower, so the budget is not yet met with margin.

The single mixer keeps Sparse 1.3. With KLU at typical its noise bench stopped, since ngspice does not run .noise with KLU, the startup_noref run at 125 C lost its operating point (timestep too small), and the model bench's Gm block run at 125 C printed no output (`signoff sim` of a copy of its configuration with `options = "klu"`, model, noise, startup, bias and startup_noref at typical).

## A failed CI run that did not name its configuration

The project's CI on the commit that put the pair's configuration back into signoff/ exited with status 2 after 43.1 minutes. The part of its output that was kept ends with the pair's report and then make's error for the signoff target. The pair's report was SIGNOFF OPEN, with every failed row on the pending list and every figure equal, to the printed digits, to those of the fresh-clone runs made here. So the single mixer's configuration or the drawn core's ended in FAIL or ERROR, and their lines were not in the kept part.

Cause: not found. Three fresh-clone `.ci/run` of the same work passed here. Three things differ on the CI machine. First, its clone has the lock beside it, so the lock check runs; `signoff lock` and `signoff run ... --only lock` pass for all three configurations here. Second, the run folders held 3.9 GB of text records, and the free space on the disk varies. Third, each run's wall time, with 24 runs on 8 cores.

Fix: `.ci/run` now ends by printing the outcome once more: the tests' closing lines, and each configuration's verdict with the checks that did not pass and their failed items. The end of the log then names the configuration. The run folders are also smaller:
- A record of over 1 MB is kept gzip-compressed once its post step has taken its figures.
- The two start-up benches no longer write VBE, which their row does not read.

The single mixer's start-up record at typical went from 129 MB of text to 22 MB compressed (`signoff sim signoff/amrel.toml startup --corner typical`), with the same figures and time points. A fresh-clone `.ci/run` from a clone beside the lock then passed, with the lock check run in all three configurations. It gave the same figures and verdicts as the earlier runs, and its run folders held at most 1.2 GB, against 3.9 GB before. The planted faults' copies of the project held at most 16 MB in all (read every 20 s), so as sampled the copies did not take the records along. The earlier failure was not seen again, and its cause is still not known.

KLU in the single mixer's largest decks alone is attempt 3 in doc/attempts/ci_time.md.

## Two layout builds at once

The project's CI on commit f655ba9 exited with status 2 after 2,633 s. The single mixer's faults check ended in ERROR, 2 of its 4 entries passed, after 681 s. The part of the log that was kept did not hold the failed entry's line. A fresh-clone `.ci/run` of the same circuit here had 3 of 4, with short_degeneration as the listed miss, after 1,594 s. A run of that check alone here (`signoff run -j 4 signoff/amrel.toml --only faults`) took 681 s for model_fit and 1,117 s for short_degeneration_compression. So in CI one entry most likely ended early, as a failed build does.

Cause: the kit's PCell library writes each preprocessed PCell module to a fixed name in the temporary folder, such as /tmp/bondpad_code_pre.py. It loads the module and then removes that file. short_degeneration and short_degeneration_compression patch the same layout, and each runs `make layout` in its own copy of the project at the same moment. One build can therefore lose its files to the other, and it then stops with "the kit has no PCell rsil". Four copies patched with short_degeneration rebuilt their layout side by side in 23 rounds, 92 builds in all, and 4 of them failed this way.

Fix: the layout target gives each build a temporary folder of its own. The same four copies then rebuilt side by side in 15 rounds, 60 builds, and none failed. In the next fresh-clone `.ci/run` (commit 40a9c2b, exit 0, 64.8 minutes), both entries rebuilt the layout at once, and short_degeneration_compression was caught by the compression row again. The CI log does not show whether this was the entry that failed there. `.ci/run` now prints a configuration that ended in FAIL or ERROR after the others, so that a log cut short in its middle keeps its lines. The earlier failed CI run in the note above may have had the same cause, but its lines were not kept either.

## The curves target on a fresh build

`make curves` failed at once in a fresh checkout after `make netlists layout model`: its first sweep writes its log and status into build/signoff/, which nothing had made yet, so the shell redirection failed before signoff started.

Fix: the target makes build/signoff/ first. The next `make curves` ran both sweeps from a fresh build.

## The model's own conversion and the step

In the step study the model bench at fast moved its model gain by 0.094 dB between steps of 0.4 and 0.2 ps, against 0.004 dB for the transistors' conversion in the same bench, so the agreement row could not be read at the deck's step (doc/step_study.md; build/study/model_fast_-_0.4p and _0.2p).

Cause: the fitted parameters moved by 0.15% or less, and the model card fitted at 0.4 ps, run by hand in the conversion deck at fast, gave 7.798, 7.879, 7.898 and 7.902 dB at steps of 0.4, 0.2, 0.1 and 0.05 ps. The model's quad is a tanh of the limiter's output with a knee sharper than the transistors', and the trapezoidal steps round its switching edges.

Fix: amrel/model.py runs the model's own conversion at a quarter of the deck's step, 0.1 ps in CI, at about 8 s a run. The bench then moved by 0.019 dB in the model gain and 0.015 dB in the agreement between 0.4 and 0.2 ps, within the 0.02 dB tolerance, and the agreement at fast read 0.60 dB against 0.70 dB before. The model's two-tone run keeps its own 0.5 ps step; its IIP3 has no tolerance in the study and was not judged there.

## The settling check of startup_noref at 1.4 ps

With startup_noref at 1.4 ps, the step that held its VCE within 5 mV at fast, 125 C and 2.8 V in the step study, the fresh-clone `.ci/run` of that commit ended in SIGNOFF FAIL for the single mixer. The bench's post step gave no figure for the three runs at -40 C, since the LO pair's VCE, averaged over each LO period, still moved by 0.63 to 0.69 mV over the last third of the 36 ns record after 0.68 to 0.81 mV over the middle third, and the check asks that a move of over 0.1 mV at least halve from one third to the next.

Cause: the drift comes with the step. At typical, -40 C and 2.8 V the same record settles to 0.27 mV over its last third at 0.7 ps (build/study/startup_noref_typical_temp_-40_vdd_2.8_0.7p and _1.4p). The study had run the bench only where its VCE row is tightest, hot, where 1.4 ps settles within 0.09 mV.

Fix: startup_noref keeps 0.7 ps. The step study now runs it cold as well, and its table shows the 1.4 ps run failing there.

## The pair's conversion and compression at 1.6 ps

The step study held iq_conv and iq_compress at 1.6 ps at fast and -40 C, where the IF phase row and iq_vce are tightest. In the fresh-clone `.ci/run` that ran them at 1.6 ps, other conditions moved by more than their tolerance against the earlier sign-off runs at 0.4 ps. The IF phase departure at typical and 125 C went from 0.43 to 0.66 degrees, the IF amplitude imbalance at slow and 125 C from 0.10 to 0.19 dB, the weaker gain there from 7.84 to 7.80 dB, and the gain change at slow and -40 C from 0.30 to 0.27 dB.

Cause: at fast and -40 C ngspice's own error control sets most steps of the pair's transients, near 0.56 ps on average, so a longer step limit changed little there (26,983 points at 1.6 ps against 37,513 at 0.4 ps, and about the same run time in the study). At the other corners the limit binds, and 1.6 ps cut the runs to 14,470 to 22,106 points and moved the figures. The condition of the tightest row was not the one where the step mattered most.

Fix: both benches keep 0.4 ps. In that CI run the pair's conversion runs took 70 to 203 s at 1.6 ps, against 121 to 283 s at 0.4 ps in the next one, so the fix costs CPU time.

## Transient steps and start-up records

Each transient bench runs at the largest step whose figures move by less than their tolerance against half of it, at the condition where its row has least margin. The study, its tolerances and every figure at each step are in doc/step_study.md (`make step-study`, run folders build/study/). The steps in CI are these.

| Bench | Step | Reason |
|---|---|---|
| conv, spread, compress, iq_lo, model | 0.4 ps | 0.8 ps moved a gain or an amplitude by 0.023 to 0.046 dB; 0.4 ps held against 0.2 ps |
| iq_conv, iq_compress | 0.4 ps | 1.6 ps held at fast, -40 C but moved figures at other corners (The pair's conversion and compression at 1.6 ps) |
| vce, iso, noise | 0.8 ps | held against 0.4 ps; 1.6 ps did not |
| startup, iq_startup | 1.4 ps | held against 0.7 ps, the longest step tried |
| startup_noref | 0.7 ps | 1.4 ps fails the settling check when cold (The settling check of startup_noref at 1.4 ps) |
| stability, iq_stability | 20 ps | held against 10 ps, the longest step tried |

The VCE rows take each device's peak from a fit over every LO period (a constant, a drift and three LO harmonics), never below the samples, so a step of 0.8 ps, 21 points a period, does not read the crest low. vce_2v8, with about 10 mV of margin, moved by 2.2 mV between 0.8 and 0.4 ps and by 8.1 mV between 1.6 and 0.8 ps at slow, -40 C and 2.8 V.

The start-up benches ramp the supply from zero in 30 ns with the LO present, bring the reference at 50 ns over 1 ns, and record to 100 ns. The times below come from the records of the fresh-clone `.ci/run` whose sign-off ran the start-up benches at 1.4 ps (`python3 -m amrel.startup_times --lo 59.9e9`, with `--until 50e-9` for the part before the reference). A device counts as settled once its largest VCE in each LO period stays within 5 mV of that of the window's last period.

| Bench, corner | Largest VCE before the reference | At | Bias settled before the reference | Largest VCE after the reference | At | Settled in the record |
|---|---|---|---|---|---|---|
| startup, typical, -40 C | 1.293 V | 30.0 ns | 48.6 ns | 1.432 V | 99.4 ns | 86.4 ns |
| startup, typical, 125 C | 1.328 V | 30.1 ns | 48.5 ns | 1.305 V | 90.6 ns | 86.2 ns |
| startup, slow, -40 C | 1.273 V | 30.0 ns | 49.1 ns | 1.404 V | 81.7 ns | 91.1 ns |
| startup, slow, 125 C | 1.248 V | 30.2 ns | 49.0 ns | 1.266 V | 100.0 ns | 94.2 ns |
| startup, fast, -40 C | 1.348 V | 30.1 ns | 47.8 ns | 1.475 V | 83.3 ns | 82.5 ns |
| startup, fast, 125 C | 1.415 V | 30.3 ns | 48.3 ns | 1.420 V | 64.0 ns | 82.2 ns |
| iq_startup, typical, -40 C | 1.519 V | 30.0 ns | 49.3 ns | 1.419 V | 99.2 ns | 95.7 ns |
| iq_startup, typical, 125 C | 1.363 V | 30.0 ns | 49.2 ns | 1.294 V | 100.0 ns | 95.6 ns |
| iq_startup, slow, -40 C | 1.555 V | 30.0 ns | 49.4 ns | 1.465 V | 83.9 ns | 97.7 ns |
| iq_startup, slow, 125 C | 1.398 V | 30.0 ns | 49.2 ns | 1.283 V | 82.2 ns | 98.1 ns |
| iq_startup, fast, -40 C | 1.481 V | 30.0 ns | 49.2 ns | 1.480 V | 97.9 ns | 91.9 ns |
| iq_startup, fast, 125 C | 1.456 V | 33.8 ns | 49.0 ns | 1.415 V | 63.5 ns | 92.8 ns |

So the record length follows from these times:
- The largest VCE of the ramp falls at its end, 30 to 34 ns, at every corner of both benches.
- Without the reference the bias lines are still moving by more than 5 mV a period until 48 to 49 ns. A reference earlier than 50 ns would arrive before the state that the row describes ("before the reference arrives") has formed, so the reference stays at 50 ns.
- After the reference the largest VCE falls 13 to 34 ns later where it is a true peak (63 to 84 ns). Where it falls at 98 to 100 ns it is a follower's VCE still rising towards its settled LO peak, which the compression benches hold at every instant of their runs with the LO on (at most 1.558 V in the single mixer, and 1.48 V for the pair's followers after the LO's first periods). The last devices settle at 82 to 98 ns.

The records stay 100 ns, 50 ns past the reference. A shorter record would cut off the peaks after the reference at 63 to 84 ns at some corners.

startup_noref holds the operating point with no reference for a second of simulated time and then records 36 ns with the LO on. Its settling check asks that a move of over 0.1 mV at least halve from one third of the record to the next. In the sign-off runs at 0.7 ps every record settles within that rule, and the largest VCE is 1.47 V at fast, 125 C and 2.8 V.
