# Obelisk-Twin

Obelisk-Twin is an 8-bit, 2 MS/s differential SAR ADC hard macro for SKY130, made for the
housekeeping channels of a radiation-tolerant processor (core-supply droop and the die
temperature sensor). It samples a 2.4 Vpp differential input around mid-supply on the bottom
plates of two binary MIM arrays, against a 1.2 V reference and a 32 MHz bit clock.

The top plates are reset to VCM = 0.625 VDD while the input is tracked, and each carries a
0.8 pF capacitor to VSS besides its array, so that a plate swings by 0.7 of the input and stays
about 0.25 V under VDD through a full-scale conversion at 1.62 V. Each DAC driver unit drives its
bottom plates through a 9 kOhm poly resistor, which makes the bottom-plate impedance the same
whichever rail a plate is on, so the comparators' kickback can not turn into a code-dependent
offset.

Two StrongARM comparators read the same top plates with crossed inputs. A single-event transient
inside one of them makes their decisions differ, and the controller then decides that bit again
at the same DAC state in one of six spare cycles. A strike that is caught sets UPSET with a
correct word. A disagreement that repeats in the same sense is taken as offset, and the primary
comparator's bit is used.

## Block diagram

```
 VINP -[tgate units]--+                              +------- cmp_pair (drawn core) --------+
                      +- bottom plates -[cdac]- TOPP -+- A: in+ TOPP, in- TOPN - SR - DA ---+--+
 VREF -[dac_driver units, 9 kOhm each]+   0.8 pF -|   |                                      |  |
 VINN -[tgate units]--+                              +- B: in+ TOPN, in- TOPP - SR - DB ---+--+
                      +- bottom plates -[cdac]- TOPN                                        |  |
 VREF -[dac_driver units, 9 kOhm each]+   0.8 pF -|   CLKC - own clock buffer per comparator   |
        TOPP, TOPN -[top_switch]- VCM (0.625 VDD) -[cm_divider]- PDB                         |
 CLK, PD -[clock_gen]- CLK_INT, CLKC, top, input and driver phases                          |
 START ---------------[sar_controller, SystemVerilog in d_cosim] <-- DA, DB ----------------+
                        +-[line_driver]-> TRACK, CMP_EN, DAC[7:0], DAC_N[7:0]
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

Every figure below is on the schematic: first-cut transistors with junction areas and estimated
wire loads. No figure comes from an extracted layout or from the model yet, because neither
exists. Each figure was made by `signoff sim signoff/obelisk.toml BENCH --corner CORNER` on this
revision on 2026-12-22 (offset with `--samples 30`), one run for each bench and corner listed.
`make test` runs them all again through `signoff run`.

| Row | Limit | Figure | Bench and corners |
|---|---|---|---|
| conversion_typ | at most 1 LSB | 0 LSB | conv6, tt |
| conversion | at most 1 LSB | 0 LSB at tt, ss_cold and ff_hot, 1 LSB at ss_hot | conv6, all four |
| strike_caught | 0 missed | 0 | strike, all four |
| strike_code | at most 1 LSB | 0 LSB | strike, all four |
| offset_difference | sigma at most 6 mV | 2.65 mV | offset, tt, 30 samples |
| decision_time | at most 4 ns | 1.16 ns at ss_cold, 1.18 ns at ss_hot | tdec |
| wakeup | at most 2 us | 1.58 us | wake, all four |
| power | at most 350 uW | 62.8 uW | conv6, tt |
| sndr | at least 46 dB | not built | model |
| model_agreement | at most 1 LSB | not built | agree |
| logic_bench, reset_unknowns | 0 | not built | logic |
| setup_slack, hold_slack, route_violations | 0 or more, 0 | not built | flow |
| pd_current (stretch) | at most 5 uA | 8.63 uA, unmet | pdn, ff_hot |
| strike_all_bits (stretch) | 0 missed | 0 | strike8, all four |

The project adds rows of its own, from the design review.

| Row | Limit | Figure | Bench and corners |
|---|---|---|---|
| track_tau | at most 8 ns | 1.40 ns worst (ss_cold) | track, all four |
| track_tau_spread | at most 0.7 ns | 0.41 ns worst (ss_cold) | track, all four |
| track_top_peak | at most 0.3 V above VDD | 0.25 V below VDD at worst (ss_cold) | track, all four |
| track_off_leak | at most 1 uA | 0.025 uA worst (ss_hot) | track, all four |
| conversion_alternating | at most 1 LSB | 0 LSB | conv_alt, tt and ss_cold |
| strike_false_upset | 0 | 0 | strike, all four |

Rows not yet met or not yet built are listed in `signoff/pending` with their reason.

## Comparator core layout

The comparator core cmp_pair is drawn in Magic by `layout/cmp_pair.tcl` with the kit's MOS
generators, and `make layout` writes it to `build/layout/cmp_pair.gds`. The device sizes are
parameters at the top of the script and the placement follows them, so a width or length is
changed there and in the netlist together.

![cmp_pair layout](doc/cmp_pair_layout.png)

Both comparators are drawn from one plan. The input pair of each is a single generated device of
ten 4/0.5 um fingers, with a dummy at each end tied to the tail and ABBA units of two fingers that
share a drain. The latch halves sit on mirrored axes, with the precharge devices outside them and
the comparator's clock on its axis, and the output buffers and SR latch are mirror images for the
OUTP and OUTN paths. Comparator B is the mirror image of A about the centre line. TOPP and TOPN
cross there, so each reaches the in+ of one comparator and the in- of the other over the same
length and with the same neighbours. Each comparator has its own p-tap rings around its NMOS and
its own n-tap ring in its well, and its struck nodes are at least 10 um from the other's, which
the layout script checks. The picture is drawn by `make layout-png`, which prints the revision
of the layout script that drew it.

| Port | Layer | Place |
|---|---|---|
| VDD | met1 | bridge between the n-tap rings, on the centre line |
| VSS | met1 | bridge between the lower p-tap rings, on the centre line |
| CLKC | met2 | on the centre line |
| TOPP, TOPN | met3, met2 | stacked at the input crossing, on the centre line |
| DA, DB | met3 | output column of each comparator |

The struck nets DIPA, DINA, OUTPA, OUTNA, DIPB, DINB, OUTPB and OUTNB are labelled on met3, so
the benches reach them by the same name in the schematic and in the flat extraction. The ports
sit inside the cell, so the level above reaches them from above.

## Commands

```
make sim         # six conversions at tt, with each code beside its ideal one
make layout      # draws the comparator core into build/layout/cmp_pair.gds
make layout-png  # draws doc/cmp_pair_layout.png from it
make crossings   # each block's shortest bench at the crossing corners, outside CI, into doc/crossings.md
make test        # builds the controller and the core, runs the project's tests, then signoff run on every configuration
```

`make test` is what CI runs (`.ci/run`). It needs the machine's ngspice 45, Verilator 5, Magic 8.3,
the sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`, which the project does not
contain. `signoff` judges every row of `signoff/obelisk.toml` at the corners of the locked
limits, and the drawn core's DRC, LVS and extraction in `signoff/cmp_pair.toml`. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI prints, and nothing is signed off then.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: cmp_pair and strongarm, cdac, tgate, top_switch, dac_driver, cm_divider, clock_gen, line_driver, and the top level obelisk_adc |
| `layout/` | the Magic script that draws cmp_pair, and the script that draws its picture |
| `crossings/` | the configuration of the crossing corners and the script that writes `doc/crossings.md` |
| `rtl/` | the SAR controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the word decoder that reads their output |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tests of the decoder and the planted faults |
| `doc/` | design review, design failures, crossing runs, bench CPU times and the core's layout picture |
