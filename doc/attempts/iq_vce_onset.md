# Limiter follower VCE at the LO's onset

The largest VCE of any bipolar of the pair at -12 dBm must stay within 1.6 V at every corner and both temperature ends (locked row iq_vce). iq_compress takes it over the whole record, from the DC operating point on, with the 7 dBm LO switched on at full amplitude at t = 0, as the single mixer's compress does.

In the first sign-off run of the pair the I limiter's follower QF2 reached 1.654 V at fast and -40 C and 1.608 V at typical and -40 C. A copy of iq_lo that also records every bipolar's VCE (fast, -40 C, LO only) put the peak 12 ps after the onset, within the first LO period. From 2.5 ns on the same follower peaks at 1.476 V. The single mixer's follower shows the same first-period peak, 1.555 V at fast and -40 C against 1.481 V after 2.5 ns, in its own compress run.

Cause: a sine that starts at full amplitude reaches the low-pass output of the splitter with a decaying offset of about half its amplitude at the corner frequency, so the I limiter's first half period is driven harder than any later one (by hand). In that period the collector of the side that turns on drops by 0.76 V against 0.59 V in steady switching, which across 240 ohm is 3.2 mA against a 2 mA tail. The excess must be capacitive, most likely the charge of the pair's common emitter node, but no run has isolated it.

## Attempt 1: 11% lower load

The limiter's 240 ohm loads drawn 2.95 um long instead of 3.3 um, about 215 ohm. The first-period peak fell to 1.620 V (fast, -40 C, the copy of iq_lo).

## Attempt 2: series resistance at the follower output

About 50 ohm of rppd between each follower and its coupling capacitor, to damp the 100 um line into the quad bases. The peak fell to 1.647 V only.

## Attempt 3: the onset itself

The same copy with the LO's envelope rising linearly over 200 ps (12 LO periods) instead of at once, a bench change made only to confirm the cause. The largest VCE was 1.507 V, at the Q limiter's follower. The circuit was not changed in this attempt.

## Where it stands

The row is missed only in the first LO period after the LO is switched on at full amplitude. The datasheet asks for an LO whose amplitude rises over at least 200 ps, and the row stays open in signoff/pending with its figure from the sign-off run. Neither load change was kept, since both cost LO swing at the quad bases without closing the row.
