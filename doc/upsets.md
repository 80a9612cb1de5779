# False UPSET and lost words of the model

With no strike, UPSET can still be set when the two comparators disagree on a residue that lies
between their trip points and noise then makes the re-decision agree. A frame gives no word when
more disagreements come than the six spare cycles can decide again. The rates below are those
of the real-number model over a slow ramp across full scale (8192 frames, 32 a code), with each
comparator's trip point from the offset bench (benches/offset.sp) and its input-referred noise
estimated from .noise, all at the corner. The noise is an estimate, because ngspice's devices
are silent in transient. Each corner runs nominal, where the trip points lie within a fraction
of a millivolt, and with four fixed-seed mismatch samples (seeds 1 to 4), whose offset
differences are those of real parts.

The runs are those of `make upset-rate` at revision a479e0c: `signoff sim records/records.toml
upsets` at every corner.

| Corner | Run | Offset difference A - B (mV) | False UPSET | Frames with no word | False UPSET rate |
|---|---|---|---|---|---|
| tt | nominal | +0.188 | 307 of 8192 | 0 | 3.7 % |
| tt | mismatch seed 1 | -1.312 | 363 of 8192 | 0 | 4.4 % |
| tt | mismatch seed 2 | +2.000 | 336 of 8192 | 0 | 4.1 % |
| tt | mismatch seed 3 | +3.125 | 367 of 8192 | 0 | 4.5 % |
| tt | mismatch seed 4 | -1.188 | 338 of 8192 | 0 | 4.1 % |
| ss_cold | nominal | +0.062 | 241 of 8192 | 0 | 2.9 % |
| ss_cold | mismatch seed 1 | -1.312 | 256 of 8192 | 0 | 3.1 % |
| ss_cold | mismatch seed 2 | +1.750 | 265 of 8192 | 0 | 3.2 % |
| ss_cold | mismatch seed 3 | +2.562 | 284 of 8192 | 0 | 3.5 % |
| ss_cold | mismatch seed 4 | -0.875 | 266 of 8192 | 0 | 3.2 % |
| ss_hot | nominal | +0.188 | 374 of 8192 | 0 | 4.6 % |
| ss_hot | mismatch seed 1 | -1.188 | 406 of 8192 | 0 | 5.0 % |
| ss_hot | mismatch seed 2 | +2.125 | 398 of 8192 | 0 | 4.9 % |
| ss_hot | mismatch seed 3 | +3.500 | 393 of 8192 | 0 | 4.8 % |
| ss_hot | mismatch seed 4 | -1.250 | 395 of 8192 | 0 | 4.8 % |
| ff_hot | nominal | +0.062 | 388 of 8192 | 0 | 4.7 % |
| ff_hot | mismatch seed 1 | -1.250 | 496 of 8192 | 0 | 6.1 % |
| ff_hot | mismatch seed 2 | +2.312 | 455 of 8192 | 0 | 5.6 % |
| ff_hot | mismatch seed 3 | +3.750 | 471 of 8192 | 0 | 5.7 % |
| ff_hot | mismatch seed 4 | -1.688 | 468 of 8192 | 0 | 5.7 % |
| ff_low | nominal | +0.188 | 360 of 8192 | 0 | 4.4 % |
| ff_low | mismatch seed 1 | -1.188 | 449 of 8192 | 0 | 5.5 % |
| ff_low | mismatch seed 2 | +2.250 | 449 of 8192 | 0 | 5.5 % |
| ff_low | mismatch seed 3 | +3.875 | 446 of 8192 | 0 | 5.4 % |
| ff_low | mismatch seed 4 | -1.500 | 427 of 8192 | 0 | 5.2 % |

The highest false UPSET rate is 6.1 % of frames, at ff_hot (mismatch seed 1).

This file is written by records/report.py from the run folders.
