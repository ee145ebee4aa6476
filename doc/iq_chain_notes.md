# LO chain of the quadrature pair

The LO chain of AMREL_IQ is the LO source's L match, one RC-CR splitter that terminates the LO port, and one limiter for each path. Each limiter drives the quad of its core through 100 um of line, as the single mixer's buffer drives its own.

## Design

The splitter (amrel_lo_quadrature) couples the port in through about 400 fF a side. Its low-pass branch is a 44 ohm rppd into 59 fF of cap_cmim to vss, and its high-pass branch is 59 fF into 44 ohm to vb_lo. The resistors are 20 um wide, so that a pair of them matches within about 0.3%. Each of the four outputs also has a 2 kohm rppd to vb_lo, which biases the limiter bases and keeps the four loads equal. With equal loads every output node has the same admittance, so the high-pass output leads the low-pass one by 90 degrees whatever the limiter's input capacitance. The amplitudes are equal at 1/(2 pi R C), which is 62 GHz at typical. The slow corner's passives move it to about 50 GHz and the fast corner's to about 77 GHz. vb_lo has about 150 fF to vss.

The limiter (amrel_lo_limiter) is the single mixer's LO pair with its 240 ohm loads, 45 ohm common drop, 5 kohm emitter pull-down, Nx = 1 followers with 470 ohm pull-downs and about 300 fF coupling caps. Its bases are biased through the splitter, so it has no input coupling or termination. The tail is four Nx = 5 devices instead of two Nx = 10, for the reason given under "Limiter delay mismatch".

The LO source of the pair (amrel_lo_source_iq in the bench fixtures) matches the 50 ohm source to the splitter's port, about 41 - j58 ohm at 59.9 GHz on the schematic. That real part is below the source's, so the shunt capacitors (about 32 fF) sit on the source side of the 95.4 pH inductors.

## Figures

All figures are from the schematic cells with the drawn core extracted. The iq_lo figures are from `signoff sim signoff/amrel_iq.toml iq_lo --corner typical,slow,fast`, each corner at its own temperature. Amplitudes at the quad bases are the LO fundamental of that run's record, reduced over 50 periods from 2.5 ns.

| Figure | Value | Run |
|---|---|---|
| Port impedance at 59.9 GHz | 41.1 - j58.2 ohm | stand-in top level with an unmatched 50 ohm source, typical |
| Weaker limiter input, band edges | 0.456 V peak differential at slow, 63.9 GHz (0.50 to 0.53 V elsewhere) | iq_lo |
| Phase departure, band edges, nominal | 1.65 degrees at slow, 63.9 GHz, 0.85 at slow, 56.9 GHz, 0.80 at fast, 56.9 GHz, at most 0.55 at typical | iq_lo |
| Amplitude imbalance, band edges, nominal | at most 0.17 dB (fast, 56.9 GHz) | iq_lo |
| Phase departure, 59.9 GHz, 8 samples | typical 0.5 to 3.7 degrees, fast 0.02 to 4.4, slow 0.2 to 2.9 with samples 6 and 8 not simulated | iq_lo |
| Amplitude imbalance, 59.9 GHz, 8 samples | at most 0.39 dB (slow, sample 2; fast, sample 1) | iq_lo |
| LO at the quad bases | 0.36 V peak differential at typical, 0.26 V at slow, 63.9 GHz, 0.42 V at fast, 56.9 GHz | iq_lo |
| LO at the quad bases, slow at 125 C | 0.26 V at 59.9 GHz | stand-in top level with 25 pH lines, slow, 125 C |
| Limiter supply current | 7.27 mA at typical, 5.80 mA at slow, 9.10 mA at fast | stand-in top level, with the first limiter's two Nx = 10 tails |

## Not met

The phase row over the 8 samples at 59.9 GHz is missed by sample 2 at typical (3.7 degrees) and at fast (4.4 degrees). At slow, samples 6 and 8 stop in the operating point with 'timestep too small', so the row is not measured there (sample 4 did the same with the first limiter). The nominal conditions and both band edges meet every row.

## Limiter delay mismatch

Over the 8 mismatch samples the LO phase departure at the quad bases reached 4.2 degrees at typical and 4.4 degrees at fast, against 3 degrees, with the first limiter (two Nx = 10 tails, one Nx = 1 device in each other place). Without mismatch the departure stays within 1.5 degrees at every corner and band edge.

Cause: the kit draws one emitter area for each npn instance, with 10% sigma whatever its Nx, so a larger device matches no better. One device 10% larger moves its limiter's LO phase by about 0.15 degrees in the pair, 0.4 in a follower and 0.4 in one of the two tails. The quads load the LO lines too, and each quad device 10% larger moves its core's LO phase by 0.3 degrees. A fixed 0.5 fF on one quad base line moves it by 0.23 degrees, whether the follower output has a 50 ohm series resistor or not. With area draws of our own on these devices and no other mismatch, the limiters alone spread the phase by about 1.3 degrees sigma and the cores' quad and Gm devices by about 1.1.

Fix: the tail is four Nx = 5 devices, which average four draws at no cost in current. Two Nx = 1 devices in each pair and follower position also averaged their draws, but raised the nominal departure at the band edges to 4.0 degrees (slow, 63.9 GHz), since each follower then ran at half its peak-fT current and the pair bases carried twice the load, so those stay single. Sample 2 still departs by 3.7 degrees at typical and 4.4 at fast, and it was the worst sample with every limiter tried, which points at draws in the cores. The phase row over the samples stays open.

## AM-to-PM at the slow corner

At slow and -40 C the departure is largest at the band edges (1.5 degrees at 63.9 GHz), where the splitter's outputs differ by about 2 dB.

Cause: with ideal sine drive, a limiter driven 1.9 dB weaker than the other leads it by 1.0 degree at slow and -40 C and by 0.5 degree at typical. The follower's falling edge is slew-limited by its pull-down (cut off for 13% of the cycle at typical on the stand-in), so a larger collector swing adds delay. A 4% third harmonic on one limiter input moved the phase by 0.26 degrees at most, so the harmonics of the limiters' own base current do not explain it.

Fix: none in the circuit. The splitter's corner sits at 62 GHz at typical rather than at the band centre, which keeps the slow corner's edge imbalance down. A pair tail of 1.6 mA with 2.8 mA pull-downs and 280 ohm loads, at the same supply current, lowered the LO at the quad bases by 8% without changing either sensitivity, so it was not kept.

## Bias line of the splitter

The limiter bases take their bias from vb_lo through the splitter. The cell has no vdd pin, so vb_lo cannot have a capacitor to vdd as in the single mixer's buffer, which pulls it up with a fast supply ramp.

Fix: vb_lo has only about 150 fF to vss in the splitter. The differential return currents of the four outputs cancel on it, so it needs little capacitance at the LO. The low-pass outputs reach vb_lo through their 2 kohm feeds alone, so by estimate they lag it by about 1 ns (2 kohm and about 0.5 pF), and the high-pass outputs follow it through 44 ohm.
