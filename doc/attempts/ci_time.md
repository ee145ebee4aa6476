# CI time on 8 cores

The specification aims CI at 30 minutes on 8 cores from a clean clone. CI runs the tests, and it runs the three sign-offs: the single mixer, its drawn core and the quadrature pair. Every row, sample and fault of every configuration is run, and each ngspice run has one thread.

## Where the time goes

The last fresh-clone `.ci/run` took 57.0 minutes with 361.6 CPU minutes of user and system time. Even if the cores had been kept busy every second, 361.6 CPU minutes on 8 cores take 45 minutes, against the 30 that the specification aims at.

The time is in the runs' wall times, summed from that run's folders (397 minutes in all, with at most 8 runs on the 8 cores), faults included:

| Bench | Share |
|---|---|
| compress (14 row runs and 6 fault runs, two transients each) | 22% |
| iq_startup (6 runs of 82,618 to 143,466 points) | 19% |
| model (4 row runs and 4 fault runs) | 11% |
| iq_conv | 11% |
| iq_compress | 9% |
| startup | 7% |
| conv (both configurations) | 6% |
| iq_lo | 6% |
| All the rest | 9% |

The cores stood idle for about a quarter of the run (634% of one core on average): the single mixer's faults run one after another after its rows, and the other lane, the pair's and the drawn core's, ended 8 minutes before it. The four earlier fresh-clone runs, with 24 runs at once at first and the earlier steps, took 46.0, 59.7, 55.6 and 56.7 minutes and 412 to 441 CPU minutes.

## Attempt 1: KLU for the pair (kept)

The pair's matrix holds two extracted cores and their wiring. KLU factors it in about 60% of Sparse 1.3's time: 10 iq_lo runs at typical took 329 s of CPU against 537 s, with figures equal to the fifth digit. The pair's configuration uses KLU. The first fresh-clone run with it took 46.0 minutes, and a second, of the same runs, took 59.7.

## Attempt 2: KLU for the whole single mixer (not kept)

With `options = "klu"` in a copy of the single mixer's configuration, at typical:
- The noise bench stopped, since ngspice does not run .noise with KLU.
- startup_noref at 125 C lost its operating point (timestep too small).
- The model bench's Gm block run at 125 C printed nothing.

## Attempt 3: KLU in the single mixer's largest transient benches alone (not kept)

A copy of a deck with `.options klu`, run by `signoff sim` at typical beside the unchanged deck, with the same neighbours on the cores:
- startup: 543 s of CPU against 650 s with Sparse 1.3 (16% less).
- compress: the -40 C run took 219 s against 233 s, and the 125 C run 179 s against 190 s (6% less).

The figures agreed to the digits that the rows use. The single mixer's matrix is small, so Sparse 1.3 is nearly as fast. KLU in these benches would save about 5% of CI's CPU, and those decks have not been run with KLU at the other corners. It was not kept.

## Attempt 4: the largest step that holds (kept)

Every transient ran at a fixed 0.4 ps step before, and the start-up benches at 0.7 ps. The step study (doc/step_study.md) ran each transient bench at steps twice apart, at the condition where its row has least margin, and each deck now takes the largest step whose figures move by less than their tolerance against half of it. A VCE peak is fitted over each LO period, so it does not need a fine step to find the crest between samples.

| Bench | Step before | Step now | Time points a run before | Time points a run now | Run time in the study, before and now |
|---|---|---|---|---|---|
| vce | 0.4 ps | 0.8 ps | 37,511 | 18,761 | 113 and 60 s |
| iso | 0.4 ps | 0.8 ps | 10,261 | 5,136 | 20 to 45 and 12 to 29 s |
| noise | 0.4 ps | 0.8 ps | 37,511 | 18,761 | 202 and 165 s |
| stability, iq_stability | 5 ps | 20 ps | 8,014 | 2,014 | 17 and 4 s, 23 and 10 s |
| startup | 0.7 ps | 1.4 ps | 142,871 | 75,115 | 441 and 313 s |
| iq_startup | 0.7 ps | 1.4 ps | 143,623 | 104,628 | 769 and 785 s |

The run times are those of the study's runs (build/study/), with 5 to 8 runs sharing the 8 cores, so they compare only roughly. conv, compress, spread, iq_lo and the model bench keep 0.4 ps, where 0.8 ps moved a gain or an amplitude by 0.023 to 0.046 dB. startup_noref held at 1.4 ps where its row is tightest but failed its settling check when cold in CI, and iq_conv and iq_compress held at 1.6 ps at fast and -40 C but moved IF figures elsewhere, so these three keep their earlier steps (design notes). The model's own conversion now runs at a quarter of the deck's step, which adds about 8 s a run (design notes, The model's own conversion and the step).

The pair gains only in iq_startup. At fast and -40 C ngspice's own error control already takes steps near 0.56 ps on average in its transients (26,965 points in 15 ns at 0.8 ps and at 1.6 ps alike), because of the limiters' edges. Its conversion and compression benches, which save at 1.6 ps at the other corners, keep 0.4 ps because the figures moved there. iq_startup at 1.4 ps has 27% fewer points than at 0.7 ps and took as long. Loosening ngspice's truncation error tolerance (trtol) would cut the pair's points but was not tried.

## Attempt 5: shorter start-up records (not kept)

The start-up benches ramp the supply over 30 ns, bring the reference at 50 ns and record to 100 ns. From their records (design notes, Transient steps and start-up records), the bias lines settle about 48 ns into the ramp without the reference, so the reference cannot come earlier without meeting the bias lines still moving. Once it arrives, a true peak of VCE falls as late as 84 ns, 34 ns after the reference, and the last bipolars settle at 82 to 98 ns. A shorter record would cut off the largest VCE at some corners, so the records stay 100 ns. The start-up benches keep their halved step from attempt 4.

## Attempt 6: the runs in two lanes of 4 (kept)

The three configurations each started up to 8 runs at once, 24 at first on 8 cores. signoff has no limit across configurations and no option to order its runs, so the Makefile now runs two lanes side by side, each starting at most 4 runs: the single mixer's configuration in one lane, the pair's and then the drawn core's in the other. The lanes hold about the same CPU time. In the fresh-clone run with the lanes the CPU time fell to 361.6 minutes, from 412 to 441, but the wall time was 57.0 minutes, since the single mixer's lane ended with its faults running one or two at a time for 20 minutes while the pair's lane had ended 8 minutes earlier. A first run with the drawn core ahead of the single mixer in its lane took 58.7 minutes (353 CPU minutes, with startup_noref at 1.4 ps and iq_conv and iq_compress at 1.6 ps).

## Open

A later fresh-clone run of the same circuit and decks (commit 20ee07f) took 68.0 minutes and 437.9 CPU minutes, with the single mixer's rows for 41.0 minutes and its faults for 26.6, and the pair's rows for 55.0 minutes, so the same work varies by about a fifth from run to run here.

CI stays over 30 minutes on this machine, with 45 minutes as the floor of its present CPU time on 8 busy cores and 46.0 minutes as the best wall time measured (with the earlier layout, which started more than 8 runs at once). Reaching 30 minutes needs about 240 CPU minutes with no idle core. The means left are fewer runs where signoff could share one stimulus between benches (shared_stimulus in signoff/pending), a looser truncation error tolerance for the pair, not tried, and an order of runs that signoff does not offer. Every run and time point belongs to a row of the specification, so ci_time stays open in signoff/pending.
