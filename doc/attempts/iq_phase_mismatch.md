# Quadrature phase over mismatch

The LO phases at the two cores' quad bases must stay within 3 degrees of quadrature at 59.9 GHz over 8 fixed-seed mismatch samples at every corner (row iq_phase of signoff/amrel_iq.toml). Without mismatch the departure is at most 1.65 degrees at every corner and band edge. The runs below are `signoff sim` of iq_lo in the pair's configuration with the drawn cores extracted and the LO chain as schematics, each corner at its own temperature.

The kit draws one emitter area for each npn instance, with 10% sigma whatever its Nx, so a larger device matches no better and only repeated instances average their draws. One device 10% larger moves its limiter's LO phase by about 0.15 degrees in the pair, 0.4 in a follower and 0.4 in one of the two tails. Each quad device of a core loads its LO line, and 10% more area there moves that core's LO phase by 0.3 degrees, since every femtofarad on a quad base line moves it by about 0.46 degrees. With area draws of our own on these devices and no other mismatch, the limiters spread the phase by about 1.3 degrees sigma and the cores' quad and Gm devices by about 1.1.

## Attempt 1: the single mixer's limiter

The limiter as in the single mixer's LO buffer, with two Nx = 10 tail devices and one Nx = 1 device in each pair and follower position. Sample 2 departed by 4.2 degrees at typical and 4.4 degrees at fast.

## Attempt 2: doubled pair and follower devices

Two Nx = 1 devices in each pair and follower position, to average their draws. The nominal departure at the band edges rose to 4.0 degrees (slow, 63.9 GHz), since each follower then ran at half its peak-fT current and the pair bases carried twice the load, so this was not kept.

## Attempt 3: four tail devices

The tail as four Nx = 5 devices, which averages four draws at no cost in current. Sample 2 still departs by 3.7 degrees at typical and 4.4 degrees at fast, and it was the worst sample with every limiter tried. That points at the draws in the drawn cores' quads, which the pair uses unchanged, but no run has shown it.

## At the IF

The full conversion runs over the same 8 samples at typical (iq_conv) add the cores' own mismatch, their Gm, load and IF filter, to the LO's. In the first sign-off run of the pair sample 2 then departs by 5.68 degrees and 0.63 dB, which leaves 24.2 dB of image rejection, and samples 4 and 6 miss the phase and amplitude rows by less. The pair uses the drawn core unchanged, so none of the three attempts above reaches that part.

## Where it stands

The LO phase row over the samples and the three IF rows over the samples stay open in signoff/pending with their figures from the sign-off run. At the quad bases the image rejection over the samples, which takes the amplitude imbalance into account as well, stays above its 25 dB row.
