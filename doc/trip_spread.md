# Trip points in the converter

Each comparator's trip point is the input vd at the pins at which it flips in the MSB decision,
with the top plates floating after a sample as in a conversion, on the second of two decisions a
cycle apart (benches/model/trip.sp). It is searched in the converter's own netlist, so each
mismatch sample draws the values that the converter draws.

The runs are those of `make trip-spread` at revision 98f3b27: `signoff sim records/records.toml
trip_spread --corner tt --samples 30`, fixed seeds 1 to 30, with the core,
the arrays and the front end extracted.

| Sample | A (mV) | B (mV) | A - B (mV) |
|---|---|---|---|
| 1 | -2.047 | -1.484 | -0.562 |
| 2 | -0.109 | -3.359 | +3.250 |
| 3 | -5.078 | +3.734 | -8.812 |
| 4 | +1.172 | +5.891 | -4.719 |
| 5 | +1.328 | -1.234 | +2.562 |
| 6 | +1.203 | -3.484 | +4.688 |
| 7 | -3.453 | -2.891 | -0.562 |
| 8 | -1.516 | -1.984 | +0.469 |
| 9 | -3.203 | -2.922 | -0.281 |
| 10 | -4.422 | -3.922 | -0.500 |
| 11 | +5.328 | -3.859 | +9.188 |
| 12 | -3.703 | +0.797 | -4.500 |
| 13 | -5.422 | -0.172 | -5.250 |
| 14 | -1.516 | +6.328 | -7.844 |
| 15 | -1.328 | -2.672 | +1.344 |
| 16 | -1.922 | +4.703 | -6.625 |
| 17 | +2.016 | +3.016 | -1.000 |
| 18 | +0.016 | +1.359 | -1.344 |
| 19 | -0.547 | -1.984 | +1.438 |
| 20 | -0.516 | +0.141 | -0.656 |
| 21 | +8.141 | -2.109 | +10.250 |
| 22 | -1.109 | -6.203 | +5.094 |
| 23 | -3.172 | -1.516 | -1.656 |
| 24 | +0.422 | +6.609 | -6.188 |
| 25 | -4.828 | +1.109 | -5.938 |
| 26 | +1.297 | -3.891 | +5.188 |
| 27 | +2.578 | -2.266 | +4.844 |
| 28 | -2.359 | -1.359 | -1.000 |
| 29 | +3.172 | +0.891 | +2.281 |
| 30 | -3.453 | +1.203 | -4.656 |

| Trip point | Mean (mV) | Sigma (mV) | Lowest (mV) | Highest (mV) |
|---|---|---|---|---|
| A | -0.768 | 3.117 | -5.422 | +8.141 |
| B | -0.384 | 3.331 | -6.203 | +6.609 |
| A - B | -0.383 | 4.793 | -8.812 | +10.250 |

All figures are at the pins. This file is generated: `make trip-spread` writes it through
`records/report.py trip_spread` from the runs' command logs.
