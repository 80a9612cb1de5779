# Bench run times

Each time is that of one run in the CI run of revision e53ecee on 2026-12-23 (`.ci/run` on a
clean clone, eight cores), which took 59.0 minutes. `python3 doc/run_times.py
build/signoff/obelisk/spec` read them from that run's folders: a run starts when signoff opens its
log (run.log for a deck, command.log for a command), which it does once the run has its core, and
ends at the last file written in its folder. The earlier files of a folder, written while the run
waits for a core, are not counted. Every ngspice run uses one thread and the KLU solver (the model
bench's .noise run uses the default solver). Every converter bench simulates the comparator core,
both arrays, the input switches, the drivers and the top switches as extracted from their layout.
Loading the PDK's models takes about 10 s of each ngspice run.

signoff starts each bench's runs in the order in which the bench's rows first come in
signoff/obelisk.toml, the locked rows first, up to eight runs at once whatever they hold. Several
benches hold more than one process. agree runs its three transistor conversions (conv6,
edges_outer and edges_inner) and the block runs side by side, four processes; settling runs its
normal and held conversions side by side, two; model and each conv6_mismatch sample run the
floating-plate search beside the block runs, two; flow holds two. While the five agree runs
overlap, the machine carries well over eight processes (load average up to 19), and a run then
takes two to three times as long as alone.

This machine ran slower in this CI run than in earlier ones: the five conv6 runs, which start
first with three strike runs and nothing else, took 352 to 524 s, against 193 to 214 s in the CI
run of 7bda110 and 204 s at tt in that of 71b418f. The same circuits and benches took 36.3
minutes in the CI run of 71b418f and 42.6 in that of 7bda110; every row's figure was the same in
all three.

The budget is the sum of a bench's run times in CI, in seconds, as set from the CI runs of
808373c and 71b418f. This run went over most budgets; the last column marks where.

| Bench | What one run simulates | tt (s) | Slowest run (s) | This run (s) | Budget (s) |
|---|---|---|---|---|---|
| agree | three 4.27 us conversions of the whole macro, block runs and the model | 1,192 | 1,221 (ss_cold) | 5,889, over | 4,000 |
| strike8 | 4.77 us of the whole macro | 1,149 | 1,149 (tt) | 3,894, over | 1,700 |
| conv6 | 4.27 us of the whole macro | 479 | 524 (ss_cold) | 2,149, over | 1,100 |
| strike_regen | 3.775 us of the whole macro | 391 | 430 (ss_cold) | 1,982, over | 1,200 |
| conv6_mismatch | 4.27 us of the whole macro, the floating-plate search and nominal block runs | | 426 (sample 1) | 1,837, over | 1,600 |
| settling | 2.8 us of the whole macro beside 5.4 us with the clock held | 339 | 339 (tt) | 1,515, over | 1,250 |
| strike | 2.775 us of the whole macro | 265 | 300 (ss_cold) | 1,244, over | 650 |
| wake | 2.3 us of the whole macro | 215 | 296 (ff_low) | 1,131, over | 600 |
| model | floating-plate search and offset search, block fixtures, .noise, then 2048 frames in Icarus | 128 | 328 (ff_low) | 1,025, over | 650 |
| kick | about 35 decisions of 30 ns | 193 | 200 (ff_low) | 890, over | 850 |
| flow | the stock OpenROAD flow on the hardened controller, timing at four Liberty corners, antennas and the register list | 559, once | | 559, over | 300 |
| offset | 22 single decisions a sample | | 9 (sample 5), 30 samples | 205, over | 180 |
| track | 1.5 us of both array sides | 38 | 42 (ss_hot) | 193, over | 180 |
| pdn | 1 us | | 111 (ff_hot) | 111, over | 20 |
| controller_upset | 14,094 single flips and 12 double flips of the controller's registers, model in Icarus | 72, once | | 72 | 150 |
| logic | controller bench and reset test in Icarus | 10, once | | 10, over | 5 |
| tdec | 113 ns | | 2 (ss_hot) | 3 | 10 |

The spec check of `signoff/obelisk.toml` took 2928 s and its five planted faults 519 s; the
configurations of the five drawn cells took a few seconds each after the layout was drawn. Inside
agree, each of the fifteen transistor conversions took 1129 to 1219 s. Runs over 8 minutes: agree
at every corner, strike8 at tt, ss_cold, ss_hot and ff_low, conv6 at ss_cold and flow. These
stand in `signoff/pending`, with CI's 59.0 minutes. Cutting them would mean fewer processes at
once per run, which with signoff's eight runs at once moves the time into other runs rather than
saving it, or less work per run, such as strike8 split over two runs with a second wake-up each.
