# Bench run times

Each time is that of one run, from the first file that `signoff run` writes in the run folder to
the last that the run writes, in the CI run of revision 808373c on 2026-12-22 (`.ci/run` on a
clean clone, eight cores). Every ngspice run uses one thread and the KLU solver (the model
bench's .noise run uses the default solver), and eight runs share the eight cores. Every
converter bench simulates the comparator core and both arrays as extracted from their layout.
The model-comparing benches (agree, edges_outer, edges_inner, conv6_mismatch) run their
transistor conversion beside the block runs and the floating-plate search, so each holds two
cores for about 70 s of its time, and the flow bench holds two. Loading the PDK's models takes
about 12 s of each ngspice run.

The budget is in core-seconds for all runs of a bench together, with the second core counted
where a bench holds one. It is the figure that a change must stay within, or else bring a new
row here with its reason. Before the arrays were drawn, an extracted conv6 at ss_cold was timed
at 163.5 s against 168 s on the schematic arrays, so the extraction costs no time in the
converter benches.

| Bench | What one run simulates | tt | Slowest corner | Budget (core-s) |
|---|---|---|---|---|
| conv6 | 4.27 us of the whole macro | 175 s | 182 s (ff_hot) | 1,100 |
| conv6_mismatch | 4.27 us of the whole macro, the floating-plate search and nominal block runs | 208 to 247 s, five samples | | 1,600 |
| edges_outer | 4.27 us of the whole macro, block runs and the model | 239 s | 286 s (ff_low) | 1,900 |
| edges_inner | 4.27 us of the whole macro, block runs and the model | 279 s | 286 s (ss_cold) | 1,900 |
| agree | 4.27 us of the whole macro, block runs and the model | 206 s | 208 s (ss_cold) | 1,500 |
| strike | 2.775 us of the whole macro | 116 s | 121 s (ss_cold) | 650 |
| strike8 | 4.77 us of the whole macro | 225 s | 350 s (ff_hot) | 1,700 |
| strike_regen | 3.775 us of the whole macro | 206 s | 217 s (ss_cold) | 1,200 |
| wake | 2.3 us of the whole macro | 96 s | 104 s (ff_hot) | 600 |
| kick | about 35 decisions of 30 ns | 155 s | 155 s (tt) | 850 |
| track | 1.5 us of both array sides | 28 s | 28 s (tt, ss_cold) | 180 |
| offset | 22 single decisions a sample | 4 to 5 s a sample, 30 samples | | 180 |
| tdec | 113 ns | | 1 s (ss_cold, ss_hot) | 10 |
| pdn | 1 us | | 14 s (ff_hot) | 20 |
| model | floating-plate search and offset search, 570 ns of block fixtures, .noise, then 2048 frames in Icarus, the search on a second core | 62 s | 82 s (ff_hot) | 650 |
| logic | controller bench and reset test in Icarus | 2 s, once | | 5 |
| flow | the stock OpenROAD flow from synthesis to the final GDS, then timing at four Liberty corners and antennas | 132 s, once | | 300 |

The runs of this CI run took about 12,000 core-seconds, and the budgets add up to 14,345. The spec check of `signoff/obelisk.toml` took 1388 s,
its three planted faults 203 s, and `signoff/cmp_pair.toml` and `signoff/cdac.toml` a few seconds
each after the layout was drawn, and the whole `.ci/run` took 27.4 minutes. The longest single run
was strike8 at ff_hot, 350 s.
