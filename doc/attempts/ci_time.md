# CI time on 8 cores

CI is to finish within 50 minutes on 8 cores from a clean clone. It runs the tests, and it runs the three sign-offs side by side: the single mixer, its drawn core and the quadrature pair. Every row, sample and fault of every configuration is run. Each ngspice run has one thread.

## Where the time goes

The last fresh-clone `.ci/run` here took 55.6 minutes, with 412 CPU minutes of user time. Even if the cores had been kept busy every second, 412 CPU minutes on 8 cores take 51.5 minutes.

The time is in the runs' wall times, summed from that run's folders, with 2 to 3 runs sharing each core:

| Bench | Share |
|---|---|
| The pair's iq_startup (6 runs of 143,000 to 156,000 points) | 20% |
| compress | 12% |
| startup (6 runs of 142,871 points) | 11% |
| iq_conv | 10% |
| iq_compress | 9% |
| iq_lo | 7% |
| All the rest | 31% |

The post steps took 547 s of the run folders' time in all. The cores stood idle for about 2,400 core-seconds at the end. That is when the single mixer's faults run, after its rows, two runs at a time for each fault. The disk held at most 1.2 GB of run folders, and the faults' copies of the project at most 16 MB in all (both read every 20 s).

The same work took 46.0, 59.7, 55.6 and 56.7 minutes (418 CPU minutes in the last) in four fresh-clone runs on this machine, which gives 30% between the fastest and the slowest run. In the project's CI it took 43.1 minutes (2,585 s). The machine there is not known, so that figure is not taken as a run on 8 cores.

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

The figures agreed to the digits that the rows use. The single mixer's matrix is small, so Sparse 1.3 is nearly as fast. In these two benches and the others like them, KLU would save about 5% of CI's CPU (from 412 to about 390 CPU minutes). That is still more than 50 minutes with the idle tail, and those decks have not been run with KLU at the other corners. It was not kept.

## Open

Only fewer runs or fewer time points would bring CI within 50 minutes on this machine. Each run and time point belongs to a row of the specification, so ci_time stays open in signoff/pending.
