# Bench run times

Each time is that of one run, from the first file that `signoff run` writes in the run folder to
the last that the run writes, in the CI run of revision 10bdacc on 2026-12-23 (`.ci/run` on a
clean clone, eight cores). Every ngspice run uses one thread and the KLU solver (the model
bench's .noise run uses the default solver), and eight runs share the eight cores. Every
converter bench simulates the comparator core and both arrays as extracted from their layout.
The model-comparing benches (agree, edges_outer, edges_inner, conv6_mismatch) run their
transistor conversion beside the block runs and the floating-plate search, so each holds two
cores for about 70 s of its time, and the flow bench holds two. Loading the PDK's models takes
about 12 s of each ngspice run.

The budget is in core-seconds for all runs of a bench together, with the second core counted
where a bench holds one. It is the figure that a change must stay within, or else bring a new
row here with its reason. The budgets were set from the CI run of revision 808373c, and this run
went over thirteen of them, which the fifth column marks. The second core's share is about 70 s a
run in the model-comparing benches, so a bench is marked over with it where its single-core time
and 70 s a run pass the budget.

Most of the rise is not the change. conv6 at tt, run beside one other run on this machine, took
188 s at revision 8a953d1 (the last plain controller, 3.5 ns controller delay) and 199 s at
revision 10bdacc, while the same run took 175 s inside the whole CI run of 808373c with eight runs
at once. So this machine ran the same plain revision slower alone than that CI run did under full
load, and the hardened controller with its 4 ns delay costs about 6 % in a converter bench. The
real-number model with the hardened controller runs its 2048-frame sine in 16.6 s of Icarus,
against 20.0 s with the plain one. The flow bench doubled, from 132 s to 280 s, with three times
the registers.

| Bench | What one run simulates | tt | Slowest corner | This run (core-s) | Budget (core-s) |
|---|---|---|---|---|---|
| conv6 | 4.27 us of the whole macro | 222 s | 238 s (ff_hot) | 1,149, over | 1,100 |
| conv6_mismatch | 4.27 us of the whole macro, the floating-plate search and nominal block runs | 253 to 345 s, five samples | | 1,519 plus the second core, over with it | 1,600 |
| edges_outer | 4.27 us of the whole macro, block runs and the model | 356 s | 376 s (ss_cold) | 1,723 plus the second core, over with it | 1,900 |
| edges_inner | 4.27 us of the whole macro, block runs and the model | 354 s | 408 s (ss_cold) | 1,857 plus the second core, over | 1,900 |
| agree | 4.27 us of the whole macro, block runs and the model | 386 s | 431 s (ss_cold) | 1,956 plus the second core, over | 1,500 |
| strike | 2.775 us of the whole macro | 123 s | 164 s (ss_cold) | 690, over | 650 |
| strike8 | 4.77 us of the whole macro | 481 s | 506 s (ss_cold) | 2,238, over | 1,700 |
| strike_regen | 3.775 us of the whole macro | 205 s | 222 s (ss_cold) | 1,020 | 1,200 |
| wake | 2.3 us of the whole macro | 129 s | 137 s (ss_cold) | 620, over | 600 |
| kick | about 35 decisions of 30 ns | 163 s | 166 s (ss_hot) | 747 | 850 |
| track | 1.5 us of both array sides | 43 s | 51 s (ss_cold) | 209, over | 180 |
| offset | 22 single decisions a sample | 5 to 8 s a sample, 30 samples | | 161 | 180 |
| tdec | 113 ns | | 1 s (ss_cold, ss_hot) | 2 | 10 |
| pdn | 1 us | | 40 s (ff_hot) | 40, over | 20 |
| model | floating-plate search and offset search, 570 ns of block fixtures, .noise, then 2048 frames in Icarus, the search on a second core | 88 s | 172 s (ff_low) | 597 plus the second core, over with it | 650 |
| logic | controller bench and reset test in Icarus | 6 s, once | | 6, over | 5 |
| controller_upset | 14,094 single flips and 12 double flips of the controller's registers, model in Icarus | 77 s, once | | 77 | 150 |
| flow | the stock OpenROAD flow on the hardened controller from synthesis to the final GDS, then timing at four Liberty corners, antennas and the register list | 280 s, once | | 560 with the second core, over | 300 |

The runs of this CI run took about 14,900 core-seconds, one core each, and about 16,600 with the
second cores counted as above, against budgets that add up to 14,495. The spec check of `signoff/obelisk.toml`
took 1926 s, its four planted faults 215 s, and `signoff/cmp_pair.toml` and `signoff/cdac.toml`
a few seconds each after the layout was drawn, and the whole `.ci/run` took 36.5 minutes, over
the 30-minute aim and inside the 40-minute limit. The longest single run was strike8 at ss_cold,
506 s, over the aim of 8 minutes for one run. strike8 at ff_hot, 350 s in the run of 808373c,
took 437 s here.
