# DAC settling at the tolerance of CI and at reltol 1e-5

The settling bench (benches/settling.py) converts +1.13 V, -1.13 V and half an LSB over
mid-scale twice, once with the bit clock as the converter sees it and once with every high half
cycle held 30 ns longer, and compares the top-plate difference at each comparator clock rise.
Its figure is the worst error, in LSB at the comparator, over every trial after the MSB of the
two full-scale frames and the MSB trial of the mid-scale frame.

The runs are those of `make settling-record` at revision 98f3b27: the settling bench of
signoff/obelisk.toml at the kit's tolerance, as CI runs it, and the same bench with reltol 1e-5
(settling_fine in records/records.toml), at every corner.

| Corner | Error, CI tolerance (LSB) | Error, reltol 1e-5 (LSB) | MSB at mid-scale, CI tolerance (LSB) | MSB at mid-scale, reltol 1e-5 (LSB) |
|---|---|---|---|---|
| tt | 0.0082 | 0.0086 | 0.0008 | 0.0008 |
| ss_cold | 0.0056 | 0.0057 | 0.0023 | 0.0023 |
| ss_hot | 0.0128 | 0.0145 | 0.0022 | 0.0024 |
| ff_hot | 0.0170 | 0.0173 | 0.0003 | 0.0003 |
| ff_low | 0.0163 | 0.0162 | 0.0008 | 0.0008 |

The limit is 0.02 LSB at the comparator. This file is generated: `make settling-record` writes
it through `records/report.py settling` from the runs' command logs.
