# Bench run times

Each time is that of one ngspice run, from the deck that `signoff run` writes in the run folder to
the end of its log, in the CI run of revision a795f0c on 2026-12-22 on eight cores. Every run uses
one thread and the KLU solver, and eight runs share the eight cores. The crossing runs of
`make crossings` (four at a time) shared the machine until about 06:25, so the runs that started
before then (conv6, strike, strike8, wake, pdn, tdec, track) are slower here than alone. Loading
the kit's models takes about 12 s of each run.

| Bench | Simulated time | tt | Slowest corner |
|---|---|---|---|
| conv6 | 4.27 us | 362 s | 392 s (ss_cold) |
| conv6_mismatch | 4.27 us | 249 to 301 s, five samples | |
| edges_outer | 4.27 us | 319 s | 319 s (tt) |
| edges_inner | 4.27 us | 276 s | 304 s (ff_hot) |
| strike | 2.76 us | 210 s | 244 s (ff_hot) |
| strike8 | 4.77 us | 416 s | 460 s (ss_cold) |
| strike_regen | 3.76 us | 255 s | 265 s (ss_hot) |
| wake | 2.3 us | 226 s | 226 s (tt) |
| kick | about 35 decisions of 30 ns | 208 s | 208 s (tt, ss_cold) |
| track | 1.5 us | 62 s | 82 s (ss_hot) |
| offset | 22 single decisions a sample | under 10 s a sample | 30 samples |
| tdec | 113 ns | 1 s | 2 s (ss_hot) |
| pdn | 1 us | | 35 s (ff_hot) |

The spec check of `signoff/obelisk.toml` took 1708 s and the planted fault 52 s, and the whole
`.ci/run` took 29.7 minutes. In the CI run of revision c380d3f, which had the machine to itself and
differs only in the input switch's NMOS and the planted fault's patch, the spec check took 1460 s,
the longest run was strike8 at ss_cold in 355 s, and `.ci/run` took 25 minutes with the planted
fault refused by its patch (since mended).
