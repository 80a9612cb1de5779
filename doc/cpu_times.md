# Bench run times

Each time is that of one run, from the first file that `signoff run` writes in the run folder to
the last that the run writes, in the CI run of revision 71b418f on 2026-12-23 (`.ci/run` on a
clean clone, eight cores), which took 36.3 minutes. Every ngspice run uses one thread and the KLU
solver (the model bench's .noise run uses the default solver). Every converter bench simulates
the comparator core, both arrays, the input switches, the drivers and the top switches as
extracted from their layout. Loading the PDK's models takes about 12 s of each ngspice run.

Several benches hold more than one process. agree runs its three transistor conversions (conv6,
edges_outer and edges_inner) and the block runs side by side, four processes; settling runs its
normal and held conversions side by side, two; model and each conv6_mismatch sample run the
floating-plate search beside the block runs, two; flow holds two. signoff starts up to eight runs
at once whatever they hold, so while the five agree runs overlap the machine carries well over
eight processes (load average 15), and a run then takes two to three times as long as alone. A
corner of agree took about 5 minutes with the machine nearly to itself (revision 98f3b27,
`signoff sim` at ss_cold), and 12 minutes inside CI; strike8 at ss_cold took 4.2 minutes alone
(`signoff sim` with the tgate and top switch drawn) and 11.5 minutes inside CI.

The budget is the sum of a bench's run times in CI, in seconds. The budgets of agree and settling
were set from this run, because agree now holds the edge stimuli, which before were the benches
edges_outer and edges_inner with their own block runs (budgets 1,500, 1,900 and 1,900), and
settling is new. The other budgets are those of the CI run of 808373c; the last column marks
where this run went over them.

| Bench | What one run simulates | tt | Slowest corner | This run (s) | Budget (s) |
|---|---|---|---|---|---|
| agree | three 4.27 us conversions of the whole macro, block runs and the model | 737 s | 753 s (ss_cold) | 3,632 | 4,000 |
| strike8 | 4.77 us of the whole macro | 720 s | 720 s (tt) | 2,451, over | 1,700 |
| conv6_mismatch | 4.27 us of the whole macro, the floating-plate search and nominal block runs | 212 to 300 s, five samples | | 1,422 | 1,600 |
| settling | 2.8 us of the whole macro beside 5.4 us with the clock held | 250 s | 250 s (tt) | 1,127 | 1,250 |
| conv6 | 4.27 us of the whole macro | 204 s | 204 s (tt) | 965 | 1,100 |
| strike_regen | 3.775 us of the whole macro | 224 s | 224 s (tt) | 911 | 1,200 |
| kick | about 35 decisions of 30 ns | 172 s | 202 s (ff_hot) | 850 | 850 |
| strike | 2.775 us of the whole macro | 111 s | 136 s (ss_cold) | 622 | 650 |
| model | floating-plate search and offset search, block fixtures, .noise, then 2048 frames in Icarus | 67 s | 231 s (ff_low) | 596 | 650 |
| wake | 2.3 us of the whole macro | 124 s | 144 s (ss_cold) | 572 | 600 |
| flow | the stock OpenROAD flow on the hardened controller, timing at four Liberty corners, antennas and the register list | 428 s, once | | 428, over | 300 |
| track | 1.5 us of both array sides | 40 s | 47 s (ff_low) | 205, over | 180 |
| offset | 22 single decisions a sample | 5 s a sample at most, 30 samples | | 133 | 180 |
| controller_upset | 14,094 single flips and 12 double flips of the controller's registers, model in Icarus | 88 s, once | | 88 | 150 |
| pdn | 1 us | | 59 s (ff_hot) | 59, over | 20 |
| logic | controller bench and reset test in Icarus | 6 s, once | | 6, over | 5 |
| tdec | 113 ns | | 1 s | 2 | 10 |

The spec check of `signoff/obelisk.toml` took 1835 s and its five planted faults 283 s; the
configurations of the five drawn cells took a few seconds each after the layout was drawn. Runs
over 8 minutes: agree at every corner (697 to 753 s), and strike8 at tt (720 s), ss_cold (690 s)
and ss_hot (527 s). These stand in `signoff/pending`. Cutting them would mean fewer processes at
once per run, which with signoff's eight runs at once moves the time into other runs rather than
saving it, or less work per run, such as strike8 split over two runs with a second wake-up each.
