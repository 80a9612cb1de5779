# Bench run times

Each time is that of one ngspice run, from the command file that `signoff sim` writes in the
run folder to the end of the run's log, on 2026-12-22 with this revision. Every run uses one
thread, and eight runs shared the eight cores, so the figures include some slowing from the
shared memory bus. Loading the kit's models takes about 12 s of each run. The decoder that reads
the words after a run takes under a second and is not included.

| Bench | Corner | Seconds | Simulated time |
|---|---|---|---|
| conv6 | tt | 231 | 4.27 us |
| conv6 | ss_cold, ss_hot, ff_hot | 218, 225, 212 | 4.27 us |
| conv_alt | tt | 156 | 3.27 us |
| strike | tt | 139 | 2.76 us |
| strike8 | tt | 318 | 4.77 us |
| wake | tt | 108 | 2.3 us |
| track | tt | 51 to 75 | 1.5 us |
| offset | tt, one sample | 4 to 6 | 20 single decisions |
| tdec | ss_cold | 1 | 113 ns |
| pdn | ff_hot | 15 | 1 us |

Run alone, `make sim` (conv6 at tt) took 268 s of processor time, so the shared bus cost
little. The longest single run is strike8, at about 5.5 minutes, under the 8-minute limit for any run.
A whole `signoff run` holds about 4,100 s of runs, which is about 9 minutes on eight cores
before the planted fault and the build. The controller library builds in about 7 s.
