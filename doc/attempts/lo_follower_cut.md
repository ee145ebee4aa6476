# LO follower cut-off

Each LO follower drives its coupling capacitor and two quad bases, about 37 fF at its emitter in all. On the falling edge of the LO only the pull-down can discharge that load, so a follower whose pull-down carries less than C dV/dt at that edge turns off. With the first 555 ohm rppd pull-downs (1.9 mA at typical) the follower carried less than a tenth of its standing current for 22% of the LO cycle at typical, 16% at slow and 125 C at 64 GHz, and the LO fundamental at the quad bases fell to 0.21 V peak differential at slow and 125 C.

The aim was a pull-down that keeps every follower above a tenth of its standing current over the whole LO cycle at every corner, within the 32 mW of the power row. The runs below are `signoff sim` of a copy of the conversion deck with the follower pull-down, the LO pair and the IF followers as parameters, at 59.9 GHz unless stated, with the core as drawn before the matching fixes and the other blocks as schematics. Cut-off is the share of the LO cycle below a tenth of the standing current.

## Attempt 1: larger rppd pull-downs

Pull-downs of 2u by 2.8u and 2u by 2.4u (2.48 and 2.74 mA at typical) took the cut-off at typical to 13% and 7.7%. The falling edge of the LO pair's collector is steeper than its rising edge, so the follower needs about 2.4 mA below its mean at typical and 3.0 mA at fast and -40 C. An rppd pull-down carries 27% more current at fast and -40 C than at typical, but 27% less at slow and -40 C, where the supply is 2.3 V and Vbe is largest. At 63.9 GHz the cut-off at slow and -40 C stayed at 18% with the pull-down that carries 2.74 mA at typical, and the circuit then drew 33.2 mW at typical.

## Attempt 2: paying for the pull-downs with the LO pair and IF followers

The LO pair tail was cut from 2.0 to 1.6 mA and the IF followers from 0.6 to 0.35 mA, with 2.83 mA pull-downs. The cut-off at typical, at fast and -40 C and at slow and 125 C went to zero, at 31.8 mW for the circuit alone (32.1 mW with the reference pin). The LO at the quad bases fell with the pair current, and the gain at slow and 125 C fell from 4.96 to 4.74 dB. The slow corner at -40 C was not run, since the pull-down carries least there.

## Attempt 3: an active pull-down

Each follower got an npn pull-down with a small emitter capacitor, its base coupled from the opposite follower and biased from a diode fed from vdd, so that its current leads the LO by about 90 degrees and peaks on the falling edge, and so that it stays on without the reference. At 1.0 to 1.4 mA of standing current the follower was still cut off for 38 to 41% of the cycle at typical. The coupling capacitor into the pull-down's base gave it too little drive at 60 GHz (its current peaked at 1.9 to 2.6 mA against 1.0 to 1.4 mA mean), and the gain at typical fell to 8.9 to 9.7 dB.

## Kept: 2.5 mA rppd pull-downs within the power row

The pull-downs are 2u by 2.7u rppd (about 2.5 mA at typical) and the IF followers run at 0.35 mA, which fits the power row at 31.4 mW (conv, typical, schematic blocks with the core drawn). compress prints the cut-off at each corner and temperature. After the matching fixes of the core, `signoff sim signoff/amrel.toml compress --samples 0` gave:

| Corner | -40 C | 125 C | -40 C, 2.8 V | 125 C, 2.8 V |
|---|---|---|---|---|
| typical | 17.2% | 0% | 9.0% | 0% |
| slow | 21.5% | 2.4% | 7.5% | 0% |
| fast | 10.6% | 0% | 7.3% | 0% |

At 125 C, where the gain row is tightest, the follower is cut off for 2.4% of the cycle at slow and not at all elsewhere, and the gain at slow and 125 C rose from 4.94 to 5.25 dB. When cold, the follower is still cut off for 7 to 22% of the cycle. The gain there is 10.4 to 13.0 dB, so it costs no row, but the cold corners keep the open item in signoff/pending with these figures.

The sign-off run of `.ci/run` in a fresh clone, on the same circuit with the -12 dBm run at 0.4 ps and the small-signal run at 0.8 ps, printed 17.2% at typical, 21.5% at slow and 10.7% at fast at -40 C, 0% at typical and fast and 2.6% at slow at 125 C, and 9.8 to 12.3% over the 8 mismatch samples at fast and -40 C. It does not run compress at 2.8 V.
