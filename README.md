# Obelisk-Twin

Obelisk-Twin is an 8-bit, 2 MS/s differential SAR ADC hard macro for SKY130, made for the
housekeeping channels of a radiation-tolerant processor (core-supply droop and the die
temperature sensor). It samples a 2.4 Vpp differential input around mid-supply on the bottom
plates of two binary MIM arrays, against a 1.2 V reference and a 32 MHz bit clock.

Two StrongARM comparators read the same top plates with crossed inputs. A single-event transient
inside one of them makes their decisions differ, and the controller then decides that bit again
at the same DAC state in one of six spare cycles. A strike that is caught sets UPSET with a
correct word. A disagreement that repeats in the same sense is taken as offset, and the primary
comparator's bit is used.

## Block diagram

```
 VINP -[tgate units]--+                         +--------- cmp_pair ----------------+
                      +- bottom plates -[cdac]- TOPP -+- A: in+ TOPP, in- TOPN - SR - DA -+--+
 VREF -[dac_driver units]+                       |     |                                |  |
 VINN -[tgate units]--+                         |     +- B: in+ TOPN, in- TOPP - SR - DB -+--+
                      +- bottom plates -[cdac]- TOPN                                      |  |
 VREF -[dac_driver units]+                       |   CLKC - own clock buffer per comparator   |
        TOPP, TOPN -[top_switch]- VCM -[cm_divider]- PDB                                     |
 CLK, PD -[clock_gen]- CLK_INT, CLKC, top, input and driver phases                          |
 START ---------------[sar_controller, SystemVerilog in d_cosim] <-- DA, DB ----------------+
                        +-> TRACK, CMP_EN, DAC[7:0], DAC_N[7:0] to clock_gen and the drivers
                        +-> CODE[7:0], VALID, UPSET
```

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 125 C |
| VREF | input | 1.2 V reference, the DAC drivers' high rail |
| VINP, VINN | input | differential input, vd = VINP - VINN from -1.2 V to +1.2 V, common mode VDD/2 |
| CLK | input | 32 MHz bit clock, 50 % duty |
| START | input | sampled on the rising CLK edge and kept until a frame can begin; held high, the ADC converts every 16 clocks |
| PD | input | power-down, active high, asynchronous, also the controller's reset |
| CODE[7:0] | output | last valid word, ideal code clamp(floor(vd / LSB) + 128, 0, 255) with LSB = 2 VREF / 256 |
| VALID | output | high for one CLK cycle after every frame that yields a word |
| UPSET | output | set with a word in which a strike was caught, or with a frame that gave no word |

A frame is 16 clocks: two of tracking, then one decision a cycle for eight bits and up to six
re-decisions. CODE, VALID and UPSET change at the first rising edge of the next frame. After
power-down is released, the first sample is taken 36 clocks later and the first VALID follows 14
clocks after that.

## Results

Every figure below comes from `signoff run signoff/obelisk.toml` (run `ci-2026-12-22`, the
CI run of this revision, logs under `build/signoff/obelisk/`) on the schematic: first-cut
transistors with junction areas and estimated wire loads, no layout yet. No figure comes from an
extracted layout or from the model, since neither exists yet.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| conversion_typ: six conversions, worst error | 1 LSB | see `signoff/results.md` | tt | schematic |

## Commands

```
make sim     # six conversions at tt, with each code beside its ideal one
make test    # builds the controller, runs the project's tests, then signoff run on every configuration
```

`make test` is what CI runs (`.ci/run`). It needs the machine's ngspice 45, Verilator 5, the
sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`, which the project does not
contain. `signoff` judges every row of `signoff/obelisk.toml` at the corners of the locked
limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI prints, and nothing is signed off then.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: cmp_pair and strongarm, cdac, tgate, top_switch, dac_driver, cm_divider, clock_gen, and the top level obelisk_adc |
| `rtl/` | the SAR controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the word decoder that reads their output |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tests of the decoder and the planted faults |
| `doc/` | design review, design failures and bench CPU times |
