# Linearity of the model

The linearity below is that of the real-number model, with every parameter taken from the block
runs at the corner (model/obelisk_adc_model.sv, benches/model/bench.py). It is measured by the
ramp-histogram method of "Built-In Self-Test Circuit for Total Ionizing Dose Radiation Effects
in Analog-to-Digital Converters" (Mikkola et al., section BIST Design Overview): a linear ramp from
-1.02 to +1.02 of full scale is converted 20480 times at 2 MS/s, so each inner code is hit about
78 times. A code's DNL is its hits over the mean hits of codes 1 to 254, less one, and INL is the
running sum of DNL (end-point INL). Codes 0 and 255 also collect the overrange and are left out.

The runs are those of `make linearity` at revision 0d1c06c: `signoff sim records/records.toml
linearity` at tt, once nominal and once with four fixed-seed mismatch samples (seeds 1 to 4),
whose capacitor and comparator mismatch reach the model through its parameters. The weights
come from the arrays as extracted from their layout, wiring included.

| Run | DNL max (LSB) | DNL min (LSB) | \|INL\| max (LSB) | Missing codes | Fewest hits | Frames with no word |
|---|---|---|---|---|---|---|
| tt, nominal | +0.084 | -0.095 | 0.065 | 0 | 71 | 0 |
| tt, mismatch seed 1 | +0.058 | -0.095 | 0.083 | 0 | 71 | 0 |
| tt, mismatch seed 2 | +0.058 | -0.069 | 0.086 | 0 | 73 | 0 |
| tt, mismatch seed 3 | +0.058 | -0.082 | 0.071 | 0 | 72 | 0 |
| tt, mismatch seed 4 | +0.071 | -0.095 | 0.083 | 0 | 71 | 0 |

This file is written by records/report.py from the run folders; the transfer curve with DNL and
INL in doc/datasheet.md comes from the nominal run.
