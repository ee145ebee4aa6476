AMREL design review
===================

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification added two cases. Each case of those two tables was worked through the first
circuit, and its figures are from that circuit's schematic netlists with the kit's models,
through ``signoff sim signoff/amrel.toml BENCH``. The first circuit was then reviewed in
turn. The figures of that third table are from the circuit as it was then signed off, with
the core drawn and extracted and the other three blocks as schematic netlists, from the
sign-off run that ``.ci/run`` made in a fresh clone, unless the row names another run. The
signed-off mixer was reviewed once more, and the fourth table's figures are from the present
circuit, from the sign-off run of ``.ci/run`` in a fresh clone with the core extracted,
unless the row names another run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The Gm bases alone look like 120 - j370 ohm at 60 GHz. A lossless match puts 11 dB
       more voltage on the port, IIP3 near -9 dBm, and 4 to 6 dB of compression at -12 dBm.
     - serious
     - A 46 ohm differential rppd termination in the core after the coupling capacitors.
       The port measures 40 - j24 ohm at 60 GHz, and the bench's L match is designed to it.
     - compress at the three corners, -40 and 125 C: the largest gain change at -12 dBm is
       0.58 dB (fast, -40 C). IIP3 waits for the model.
   * - R2
     - 7 dBm into the LO pair's high impedance gives 1.3 to 1.7 V a side, reverse VBE of up
       to 2.5 V and a tail near 1.7 V VCE.
     - serious
     - A 100 ohm termination in the LO buffer. The pair bases tap its middle and see half
       of the 0.5 V a side, and a 45 ohm common drop feeds the loads.
     - compress at fast, -40 C: vce_max_v 1.42 V. No base-emitter junction is reversed at
       any corner (vbe_reverse_max_v is -0.38 to -0.54 V, the smallest forward VBE).
   * - R3
     - The gain budget left out re, rb and high injection, and one IF capacitor across the
       outputs acts twice. Typical gain came to 4.9 to 5.9 dB.
     - serious
     - Two Nx = 4 Gm devices a side, 16 ohm of rsil a side, 280 ohm loads, one IF
       capacitor a side. The LO buffer was also strengthened (see the design notes).
     - conv at typical: 10.1 dB against 6 dB, 29.0 mW against 32 mW.
   * - R4
     - rsil, V_T and tf rise when hot, and the slow corner at 125 C came to 2.2 to 3.6 dB.
     - serious
     - Less degeneration, a bleed of a quarter of the tail, and a stronger LO drive.
     - conv at slow, 125 C: 4.76 dB against 3 dB.
   * - R5
     - One npn bias line cannot serve both the tail and the follower sinks; the sinks reach
       1.63 to 1.80 V VCE at fast, 2.7 V and 125 C.
     - serious
     - Two lines, vb_tail (0.15 V emitter drop) and vb_sink (0.46 V), and collector
       resistors in the bias mirrors that load nodes near vdd.
     - compress at fast, 125 C: vce_max_v 1.35 V. Over all corners and both temperature
       ends the largest VCE is 1.49 V (slow, -40 C).
   * - R6
     - The core's supply current equals the tail current whatever the bleed, so the bleed
       row could not be measured on the extracted core.
     - serious
     - Sense rppd of one unit segment in each bleed drain and ten in parallel in the tail
       emitter, on labelled nets, read as a voltage ratio.
     - bias at the three corners and -40, 27 and 125 C: largest error 4.5% at slow, 125 C.
       The bleed_mirror fault is caught (see below).
   * - R7
     - The HBT self-heating network stalls at zero current when cold, so cold transients
       could fail to run.
     - serious
     - Kept as a run at every corner; no option was needed so far.
     - conv at -40 C at the three corners completes with the kit's default self-heating:
       12.2 dB (typical), 10.9 dB (slow), 13.0 dB (fast).
   * - R8
     - The model had no input admittance and no LO buffer, so its IIP3 was referred to
       another port.
     - serious
     - The model has the RF and LO port admittances and an LO limiter fitted from block
       runs at each corner, and runs in the same fixtures as the transistors. The model
       bench prints the RF amplitude error at the port beside the gain error.
     - model bench (signoff sim at each corner, extracted core): gain error 0.09 dB
       (typical and slow), RF amplitude error 0.17 to 0.19 dB, IIP3 2.46 dBm at typical
       against 1.85 dBm from the transistors' own two-tone run (make twotone). On the present
       circuit that run gives 1.46 dBm (doc/twotone.md).
   * - R9
     - .noise linearises at DC, where the LO coupling capacitors are open, so every frozen
       phase gave the same balanced quad.
     - moderate
     - The noise bench drives the quad bases with the levels that its own transient shows
       at 16 phases, through a 15 ohm source.
     - noise at typical: the quad pair currents of each frozen phase follow the transient
       (one device from 1.5 mA to near zero and back); the estimate is 15.4 dB against the
       13 dB stretch row.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - gain_change_db, gain_error_db and bleed_error_pct have only an upper limit. Read as
       signed differences, a 3 dB loss, a model 4 dB low or a bleed 30% low would pass.
     - serious
     - gain_change_db is the magnitude of the gain change, and bleed_error_pct the larger
       magnitude of the two sides. gain_error_db must be a magnitude too when the model
       bench is built.
     - tests/test_measure.py runs both signs and both orders (a bleed 30% low reads 30).
       gain_error_db is pending with the model.
   * - S2
     - The supply window reaches 2.8 V, but VCE was designed and checked only to 2.7 V.
     - serious
     - Bias and sink drops set for 2.8 V, and a project row vce_2v8 that runs the vce
       figure at 2.8 V at both temperature ends of every corner.
     - compress at 2.8 V: largest VCE 1.50 V (fast, -40 C).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - The base-current helper loop on vb_tail had 21 to 23 degrees of phase margin, and a
       5% step of the reference made the tail current overshoot by 54 to 58%.
     - serious
     - 1 pF of cap_cmim on the reference node, the loop's dominant pole.
     - Row bias_loop, bench stability: a 5% step with a 100 ps edge at the pin, beside the
       kit PMOS source. Largest overshoot 0.026% (fast, -40 C) at the three corners and both
       temperature ends. The step through the source's own diode node has an edge near
       1 ns, which would hide ringing near 1 GHz, so the harder edge is used.
   * - V2
     - Without the reference the bias lines collapsed while the loads held the collectors
       near vdd, and 13 of 30 bipolars stood above 1.6 V.
     - serious
     - Quad, LO pair and Gm base lines from rppd dividers on vdd; rppd follower loads
       instead of npn sinks; drains of 5 kohm on the LO pair emitters and 10 kohm on the
       tail node; hv NMOS cascodes on the reference diode and the bleed reference.
     - Row startup, bench startup: the supply ramps over 30 ns with the LO on, the
       reference arrives at 50 ns, 100 ns in 142,871 time points. Largest VCE 1.47 V (fast,
       -40 C). 23 bipolars remain.
   * - V3
     - Every bench fed the reference from an ideal current source, which drove the pin to 8
       to 10 V during a ramp and hid its compliance.
     - serious
     - The reference comes through a kit sg13_hv_pmos mirror in the bench fixtures, and the
       README gives the pin's compliance.
     - Bench bias: pin at 1.84 V at typical, 2.03 V at slow, -40 C (0.27 V left for the
       source at 2.3 V) and 1.59 V at fast, 125 C.
   * - V4
     - compress read the quad currents from device probes that stay stale after
       alterparam and reset.
     - moderate
     - Pair currents from the rsil and bleed sense drops, with the resistor values from
       replica resistors in the bench, since device parameters are not readable on the
       extracted core. amrel/measure.py refuses a current column that does not move.
     - tests/test_measure.py (a flat column fails). compress: the smallest quad pair
       current at -12 dBm is 0.037 mA (fast, -40 C) and 0.69 mA (slow, 125 C).
   * - V5
     - At slow and 125 C the gain had little room for layout capacitance on the quad
       emitters and bases and the Gm bases.
     - serious
     - The core is drawn, and every row is judged on its extraction. The extraction gives
       18 to 20 fF on each quad emitter, 3.2 fF on each LO line and 21 to 23 fF on each Gm
       base. The loads went from 280 to 310 ohm and the LO pair loads from 160 to 240 ohm.
     - Rows gain and core_gain: 4.94 dB at slow, 125 C. At the crossings (make crossings,
       doc/crossings.md) the least is 4.78 dB, at slow transistors with bcs passives and
       125 C, so at least 1 dB of margin over 3 dB holds everywhere that was run.
   * - V6
     - Every operating point needed gmin stepping, with 'singular matrix: check node iref'
       and an HBT self-heating NaN notice.
     - moderate
     - The PMOS source gives the reference node its DC path, and the singular matrix on
       iref is gone.
     - The run logs still show gmin stepping and one NaN notice away from 27 C. A single
       diode-connected npn13G2 on a resistor does the same at 125 C, so it is the kit's
       self-heating network in ngspice; the solution is unchanged. A few runs still print a
       singular-matrix warning on a bias node (the reference diode's emitter, inner nodes
       of the emitter rppd strings, or a tail base) before gmin stepping converges: one of
       24 iso samples, one of 33 bias runs, the noise bench and one of six startup runs of
       the sign-off, and the two-tone deck, whose reference is fed straight from vdd. Not
       fixed in the design; the operating points converge and every row is met.
   * - V7
     - The bias lines were still settling inside the 5 to 15 ns window at slow and 125 C.
     - moderate
     - The quad and LO base divider runs at 200 uA with 12 by 12 um decoupling.
     - conv at slow, 125 C with the window moved to 15 to 25 ns (by hand, signoff sim with a
       copy of the bench): 4.946 dB against 4.939 dB. The 5 mV common-mode drift of vb_lo
       left in the window follows the LO pair's self-heating.
   * - V8
     - Isolation near 100 dB looked like the transient's numerical floor.
     - moderate
     - The floor was checked with reltol 1e-5.
     - make iso-floor, typical, two samples: 101.61 dB at reltol 1e-5 against 101.45 dB
       at the default, and 110.86 against 111.07 dB, so the figure is not a reltol floor and
       is reported as measured. The 0.4 ps time step was not varied. Isolation is 93.4 dB
       at the worst of 24 samples (fast).

   * - V9
     - The noise estimate ran .noise at 100 MHz with the RF port open behind the coupling
       caps, so the termination's noise reached the Gm bases unloaded and the bleed
       sources' low-frequency noise was counted at full weight.
     - moderate
     - The frozen copy's RF port presents the match's 60 GHz source impedance, the source's
       own noise is counted there, and the bleed sources' flicker part is left out, since
       the quad chops it away from the IF.
     - noise at typical (signoff sim, extracted core): 13.75 dB DSB against 15.93 dB
       before, still an estimate and still above the 13 dB stretch row. The frozen source
       part is 1.7 dB above what the 60 GHz conversion implies, so the figure is optimistic
       by about 0.6 dB by hand estimate. The bleed sweep runs the same estimate from b = 0
       to 0.25.

Review of the signed-off mixer
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - W1
     - The model-agreement row could not fail. The fit scaled a1 by the ratio of a
       transistor conversion run to the model's own, so the model's conversion equalled a
       transistor conversion by construction, and an error in the limiter, switching voltage
       or load cancelled. The agreement was never checked at slow and 125 C.
     - serious
     - Every parameter comes from a block run that is not a conversion: a1, a3 and a5 from
       the 60 GHz current through a static quad at four RF levels, v_switch and the quad's
       sharpness from the static transfer, the limiter and two LO poles from the LO drive
       runs (fundamental and third harmonic at the quad bases), the load from its AC run.
       The quad conversion run and its gain factor are gone. A project row
       model_agreement_hot holds 1 dB at slow and 125 C, and the model_fit fault plants a
       load 24% low in a copy of the fit.
     - Model bench: gain error 0.49, 0.40 and 0.70 dB at typical, slow and fast, 0.48 dB at
       slow and 125 C, the model below the transistors at each. IIP3 2.40 dBm at typical.
       The model_fit fault moves the error to 2.74 to 2.82 dB at the three corners and is
       caught. The first honest fit missed by 1.39 dB at slow and 125 C (design notes, Model
       agreement without a conversion run).
   * - W2
     - The LO followers were cut off for a third of the LO cycle at slow and 125 C, and the
       LO at the quad bases fell to 223 mV peak differential there.
     - moderate
     - 2.5 mA rppd pull-downs, paid for by 0.35 mA IF followers. compress prints the share
       of the LO cycle in which a follower carries under a tenth of its standing current,
       and the LO fundamental at the quad bases.
     - Power 31.37 mW at typical. compress: at 125 C the followers are cut off for at most
       2.6% of the cycle (slow) and the quad bases see 0.25 V at slow and 125 C, where the
       gain rose from 4.94 to 5.25 dB. When cold they are still cut off for 7 to 22% of the
       cycle. Three attempts to close that within 32 mW are in doc/attempts/lo_follower_cut.md,
       and it stays in signoff/pending.
   * - W3
     - At -12 dBm, fast and -40 C the quad kept 0.037 mA of about 1.5 mA, under the plan's
       margin of 20% over the largest Gm swing, and compression had never been run with
       mismatch.
     - moderate
     - Compression is held over 8 fixed-seed mismatch samples at fast and -40 C in the
       project row compression_mismatch, and compress prints the quad's margin. The margin
       itself is not restored, since that needs a core with less bleed or more degeneration.
     - compression_mismatch: 0.48 to 0.54 dB over the samples. The quad margin is -15% at
       fast and -40 C (-14 to -20% over the samples), -8% at typical and +3% at slow at
       -40 C, and 35 to 67% at 125 C (compress).
   * - W4
     - Both mix_p quad devices sat in one row, the rsil were mirrored rather than common
       centroid, and the mirrored nets of the extraction differed by 0.5 to 1.1 fF.
     - moderate
     - Each IF output's quad pair on a diagonal, the rsil in a common-centroid square, and
       each pair of differential bars crossed over at the axis with equal lengths and vias.
     - The core's sign-off: DRC clean, LVS matched, quad_strap caught by LVS, core_gain 4.99
       dB at worst with the first LO buffer. The extracted capacitances before and after are
       in the design notes (Matching of the drawn core): the mirrored pairs now agree within
       0.06 fF to vss and 0.03 fF in total.
   * - W5
     - The short_degeneration slip was listed as not caught, although it moved the
       compression row past 1 dB.
     - moderate
     - A second fault entry with the same patch against spec:compression. The entry
       against spec:iip3 stays, listed in signoff/pending.
     - Faults check: the slip takes the gain change at -12 dBm to 1.20 dB (slow, -40 C),
       1.16 dB (fast, -40 C) and 1.10 dB (typical, -40 C), so it is caught. Against iip3 the
       model reads -1.32 dBm, which still meets -3 dBm.
   * - W6
     - With the reference absent at fast, 125 C and 2.8 V the largest VCE was still rising
       when the startup record ended.
     - moderate
     - Bench startup_noref: the operating point with the reference absent at 2.8 V, held
       for one second with the LO off, then 36 ns with the LO until every VCE, averaged over
       each LO period, has stopped moving (the rule is in the design notes, and a record
       that misses it fails). Project row startup_noref at every corner and both
       temperature ends. The ramps with the reference absent found the LO pair at 1.70 to
       1.76 V when cold with the LO off as well, so the LO pair line's capacitor moved to
       vdd and the quad line's to vss, and that ramp is a project row too
       (startup_noref_ramp).
     - startup_noref: 1.47 V at worst (fast, 125 C, the quad line mirror QMQ behind its
       cascode). On the circuit before the
       bias and LO follower changes, a one-second ramp with the LO absent ended at the same
       point within 0.01 mV at fast and 125 C, and a 500 ns ramp with the LO (make
       noref-ramp) agreed within 0.04 mV for the devices that settle inside it; neither was
       run again. startup_noref_ramp: 1.59 V at worst (fast, 125 C, QMQ again).
   * - W7
     - The quad and LO pair base levels came from an rppd divider on vdd, not from the
       reference's mirrors.
     - serious
     - The quad base line is a mirrored 0.1 mA of the reference in a 2.9 kohm rppd from vdd,
       behind an hv NMOS cascode, so it tracks the rppd loads' drop. The LO pair line keeps
       a divider of its own, because the LO stack must stay divided without the reference.
       The design notes say which path sets each level.
     - bias, startup, startup_noref and stability at every corner: bleed error 0.70% at
       worst, startup 1.48 V, tail overshoot 0.041%. vb_quad is 2.20 V at typical, 0.30 V
       under vdd.


Review of the quadrature pair plan
----------------------------------

The plan of the quadrature pair was reviewed once before any circuit of it existed, and each
case was fixed in the plan. The figures of this table are from the pair as built, from the
run of the pair's sign-off, ``signoff run signoff/amrel_iq.toml``, with both cores extracted,
unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Q1
     - A shared LO buffer ahead of the splitter would not fit the power budget: each limiter
       that drives a quad needs what the single mixer's buffer needs, and driving the splitter
       takes at least 4.2 mA more, about 68 mW against 64 mW.
     - serious
     - The splitter terminates the LO port and is driven by the 7 dBm source through its L
       match, and each path has a limiter of its own.
     - Project row iq_power: 61.57 mW at typical. iq_conv prints each block's supply current
       there: 4.02 mA a core, 7.30 mA a limiter, 0.71 mA an IF buffer and 0.46 mA of bias.
   * - Q2
     - A limiter ahead of the splitter would give it a third harmonic, which the low-pass and
       high-pass outputs pass with opposite weight, parting their zero crossings by 2.6 to 5.0
       degrees, and loosely matched limiter delays add 1.4 to 2.7 degrees.
     - serious
     - The splitter is driven by the source's sine, and the limiters average their tail draws
       over four devices. The phase rows hold 3 degrees at 57, 60 and 64 GHz.
     - iq_phase_edges without mismatch: 1.65 degrees at worst (slow, 63.9
       GHz LO). iq_phase over the 8 samples at 59.9 GHz: 4.44 degrees (fast, sample 2),
       missed and listed in signoff/pending with three attempts in
       doc/attempts/iq_phase_mismatch.md. The IF rows over the samples at typical miss by
       sample 2 as well (5.68 degrees, 0.63 dB, 24.2 dB).
   * - Q3
     - Full conversion runs for 3 frequencies, 3 corners and 8 samples would not fit CI.
     - serious
     - The quadrature rows are read from short LO-only runs of the whole pair at both cores'
       quad-base pins, at 59.9 GHz with 8 samples at every corner and at the band edges without
       mismatch. Full conversion runs are made at the gain rows' conditions and with the 8
       samples at typical. All 81 LO-only conditions run in ``make iq-sweep``.
     - In the fresh-clone ``.ci/run`` an LO-only run took 62 to 110 s against 126 to 469 s for a
       conversion run, each beside the other runs on 8 cores. ``make iq-sweep`` ran its 81
       conditions and wrote doc/iq_sweep.md. The whole pair configuration runs in CI beside the
       single mixer's, and that ``.ci/run`` took 46.0 minutes on 8 cores, and three more with the
       same runs 59.7, 55.6 and 56.7 minutes, over the 50 minutes that CI is held to (doc/attempts/ci_time.md).
       It comes near since the pair
       solves with KLU, which took 329 s of CPU for 10 iq_lo runs at typical against 537 s with
       Sparse 1.3, and since no configuration starts more than 8 runs at once. An earlier run
       with 20 runs a configuration, Sparse 1.3 and the LO sweep beside it took 59 minutes and
       failed on signoff's 30-minute limit for a run.
   * - Q4
     - With 0.2 V at the weaker limiter input a 3 dB input difference would leave 0.45 to 0.79
       dB at the limiter outputs.
     - moderate
     - At least 0.3 V peak differential at the weaker limiter input, held as the project row
       iq_limiter_input at the band edges, and printed by iq_conv.
     - iq_limiter_input: 0.456 V at worst (slow, 63.9 GHz LO), and 0.486 V
       or more at 59.9 GHz over the samples.
   * - Q5
     - Trimming the limiter's input capacitance out of the low-pass shunt C splits the two
       poles and moves the phase by 3 to 6 degrees.
     - moderate
     - The low-pass shunt C equals the high-pass series C, and all four splitter outputs carry
       equal loads. The trimmed_splitter fault plants a low-pass C a quarter smaller.
     - The trimmed_splitter patch, run by hand on a patched copy (iq_lo at the
       band edges), moves the departure from 1.65 degrees at worst to 3.0 to 6.2 degrees at
       all six conditions, so iq_phase_edges catches it. The faults check of the
       timed-out ``.ci/run`` of Q3 gave the same figures and caught it.

Review of the pair's LO path change and the CI budget
-----------------------------------------------------

The plan's change for the pair's LO path and its CI budget was reviewed once before any work
on either, and each case was fixed in the plan. Y1 to Y3 belong to the pair's LO path after its
first build, which is not built yet: they are kept here for it and are answered when it is.
Y4 and Y5 are answered by the step study (doc/step_study.md, ``make step-study``, run folders
build/study/) and by the fresh-clone ``.ci/run`` of the README's CI time section, with the
cores extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Y1
     - Without limiters the plan reduced the low-pass shunt C by the quads' load, 0.6 to 0.7
       of C, which parts the two outputs by about 12 to 14 degrees with 2.2 to 2.5 dB of
       imbalance at typical; the trimmed_splitter slip removes only a quarter of C.
     - serious
     - The shunt C stays equal to the series C with equal loads on all four outputs.
     - Not run: the pair's LO path without limiters is not built. The pair as built keeps its
       limiters, and its splitter already has equal C and equal loads (Q5).
   * - Y2
     - Wired straight to the lob pins, the splitter's resistors and feeds pull the quad bases
       towards vb_lo, 0.44 to 0.56 V below vb_quad on the Q side, so at slow, 2.3 V, -40 C the
       Q core's Gm VCE falls to about 0.16 V.
     - serious
     - The high-pass resistors return to vb_quad and the splitter's own feeds go, or all four
       outputs reach the lob pins through equal series caps.
     - Not run: the pair's LO path without limiters is not built. iq_conv at slow, -40 C and
       the quad-base levels in the design notes are to answer it.
   * - Y3
     - Without limiters the splitter's 2.0 to 2.5 dB of band-edge imbalance reaches the quad
       bases whole, so image rejection judged there gives 17.0 and 18.7 dB against 25 dB.
     - serious
     - Amplitude and image rejection judged at the IF at 57, 60 and 64 GHz at every corner,
       the quad-base rows keep the phase only, and the 6 band-edge IF runs are counted in the
       budget.
     - Not run: the rows and runs of the pair's LO path are not built yet.
   * - Y4
     - The listed means leave CI near 255 CPU minutes, about 33 minutes on 8 busy cores; the
       start-up benches hold about 145 of 418 CPU minutes at 0.7 ps, and a VCE maximum sampled
       at 21 points an LO period reads low by 1.1% of the LO swing and 4.5% of a 2 f_LO
       ripple, against vce_2v8's 10 mV of margin.
     - serious
     - Each transient bench at the largest step that holds against half of it, the start-up
       records as long as their waveforms need, runs started no more than 8 at once, and VCE
       peaks fitted over each LO period.
     - The step study set vce, iso and noise to 0.8 ps, startup and iq_startup to 1.4 ps and
       both stability benches to 20 ps. conv, compress, spread, iq_lo and the model bench stay
       at 0.4 ps, where 0.8 ps moved a gain or an amplitude by 0.023 to 0.046 dB, and
       startup_noref, iq_conv and iq_compress stay at their earlier steps (design notes).
       vce_2v8 at slow, -40 C, 2.8 V: 1.5876 V at 0.8 ps against 1.5898 V at 0.4 ps, with the
       peak fitted over each LO period. The start-up records stay 100 ns, since peaks fall up
       to 34 ns after the reference (design notes, Transient steps and start-up records). The fresh-clone ``.ci/run`` with these steps and two lanes of at most 4
       runs took 57.0 minutes and 361.6 CPU minutes against 412 to 441 before, still over 30
       minutes (ci_time in signoff/pending, doc/attempts/ci_time.md).
   * - Y5
     - A core-alone bench for core_gain with a stiff LO drive would pass a layout that loads
       the quad bases, which V5 showed costs 1.4 dB at slow, 125 C for 10 fF.
     - serious
     - core_gain stays on the whole-circuit conversion bench, with the LO and IF buffers
       around the extracted core.
     - signoff/amrel_core.toml reads core_gain from bench/conv.spice, the whole circuit with
       the extracted core, at 0.4 ps, the step that holds for conv at slow, 125 C (0.005 dB
       against 0.2 ps). In the fresh-clone ``.ci/run`` core_gain read
       5.25 dB at slow, 125 C, the same as the single mixer's gain row, and the drawn core's
       sign-off was SIGNOFF PASS.
