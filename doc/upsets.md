# False UPSET and lost words of the model

With no strike, UPSET can still be set when the two comparators disagree on a residue that lies
between their trip points and noise then makes the re-decision agree. A frame gives no word when
more disagreements come than the six spare cycles can decide again. The rates below are those
of the real-number model over a slow ramp across full scale (8192 frames, 32 a code), with each
comparator's trip point from the model bench's search at the mid-scale word with the top plates
floating after the sample (benches/model/trip.sp), and its input-referred noise estimated from
.noise, all at the corner. The noise is an estimate, because ngspice's devices are silent in
transient. Each corner runs nominal, where the trip points lie within a fraction of a millivolt,
and with four fixed-seed mismatch samples (seeds 1 to 4), whose offset differences are those of
real parts. The search expands the converter's blocks in the converter's order, so a sample's
comparators are those that the converter draws with the same seed. The offset difference is
that of the trip points at the top plates of the model.

The runs are those of `make upset-rate` at revision cf1edcd: `signoff sim records/records.toml
upsets` at every corner.

| Corner | Run | Offset difference A - B (mV) | False UPSET | Frames with no word | False UPSET rate |
|---|---|---|---|---|---|
| tt | nominal | -0.023 | 286 of 8192 | 0 | 3.5 % |
| tt | mismatch seed 1 | +0.882 | 335 of 8192 | 0 | 4.1 % |
| tt | mismatch seed 2 | -3.039 | 314 of 8192 | 0 | 3.8 % |
| tt | mismatch seed 3 | +0.116 | 284 of 8192 | 0 | 3.5 % |
| tt | mismatch seed 4 | +1.624 | 308 of 8192 | 0 | 3.8 % |
| ss_cold | nominal | -0.046 | 232 of 8192 | 0 | 2.8 % |
| ss_cold | mismatch seed 1 | +0.883 | 261 of 8192 | 0 | 3.2 % |
| ss_cold | mismatch seed 2 | -2.509 | 248 of 8192 | 0 | 3.0 % |
| ss_cold | mismatch seed 3 | -0.256 | 218 of 8192 | 0 | 2.7 % |
| ss_cold | mismatch seed 4 | +1.754 | 275 of 8192 | 0 | 3.4 % |
| ss_hot | nominal | +0.093 | 322 of 8192 | 0 | 3.9 % |
| ss_hot | mismatch seed 1 | +1.022 | 373 of 8192 | 0 | 4.6 % |
| ss_hot | mismatch seed 2 | -3.136 | 391 of 8192 | 0 | 4.8 % |
| ss_hot | mismatch seed 3 | +0.325 | 337 of 8192 | 0 | 4.1 % |
| ss_hot | mismatch seed 4 | +1.603 | 391 of 8192 | 0 | 4.8 % |
| ff_hot | nominal | +0.000 | 350 of 8192 | 0 | 4.3 % |
| ff_hot | mismatch seed 1 | +0.880 | 417 of 8192 | 0 | 5.1 % |
| ff_hot | mismatch seed 2 | -3.983 | 395 of 8192 | 0 | 4.8 % |
| ff_hot | mismatch seed 3 | +0.324 | 412 of 8192 | 0 | 5.0 % |
| ff_hot | mismatch seed 4 | +1.343 | 414 of 8192 | 0 | 5.1 % |
| ff_low | nominal | +0.162 | 352 of 8192 | 0 | 4.3 % |
| ff_low | mismatch seed 1 | +1.065 | 458 of 8192 | 0 | 5.6 % |
| ff_low | mismatch seed 2 | -3.590 | 423 of 8192 | 0 | 5.2 % |
| ff_low | mismatch seed 3 | +0.648 | 391 of 8192 | 0 | 4.8 % |
| ff_low | mismatch seed 4 | +1.482 | 466 of 8192 | 0 | 5.7 % |

The highest false UPSET rate is 5.7 % of frames, at ff_low (mismatch seed 4).

This file is written by records/report.py from the run folders.
