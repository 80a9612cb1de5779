# Bench run times

Each time is that of one run, from the first file that `signoff run` writes in the run folder to
the last that the run writes, in the CI run of revision 3e3e283 on 2026-12-22 on eight cores. Every
ngspice run uses one thread and the KLU solver (the model bench's .noise run uses the default
solver), and eight runs share the eight cores. The agree bench runs its transistor conversions
beside its block runs, so it holds two cores for part of its time, and the flow bench holds two.
Loading the PDK's models takes about 12 s of each ngspice run.

| Bench | What one run simulates | tt | Slowest corner |
|---|---|---|---|
| conv6 | 4.27 us of the whole macro | 153 s | 168 s (ss_cold) |
| conv6_mismatch | 4.27 us of the whole macro | 141 to 151 s, five samples | |
| edges_outer | 4.27 us of the whole macro | 162 s | 177 s (ff_hot) |
| edges_inner | 4.27 us of the whole macro | 151 s | 159 s (ss_cold) |
| strike | 2.76 us of the whole macro | 97 s | 97 s (tt) |
| strike8 | 4.77 us of the whole macro | 201 s | 212 s (ss_cold) |
| strike_regen | 3.76 us of the whole macro | 146 s | 159 s (ss_cold) |
| wake | 2.3 us of the whole macro | 69 s | 69 s (tt) |
| kick | about 35 decisions of 30 ns | 133 s | 137 s (ff_low) |
| track | 1.5 us of both array sides | 26 s | 28 s (ff_hot) |
| offset | 22 single decisions a sample | 4 to 6 s a sample, 30 samples | |
| tdec | 113 ns | | 1 s (ss_cold, ss_hot) |
| pdn | 1 us | | 11 s (ff_hot) |
| model | offset search, 570 ns of block fixtures, .noise, then 2048 frames in Icarus | 47 s | 74 s (ff_hot) |
| agree | conv6 on transistors beside the model bench's block runs, then six frames in Icarus | 177 s | 178 s (ss_cold) |
| logic | controller bench and reset test in Icarus | 3 s, once | |
| flow | the stock OpenROAD flow from synthesis to the final GDS, then timing and antennas | 113 s, once | |

The spec check of `signoff/obelisk.toml` took 1009 s and its three planted faults 147 s, and the
whole `.ci/run` took 19.8 minutes. The longest single run was strike8 at ss_cold, 212 s.
