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

The figures below come from the CI run of revision a795f0c on 2026-12-22 (`.ci/run` on a clean
clone, which runs `signoff run` on `signoff/obelisk.toml` and `signoff/cmp_pair.toml`). In every
bench the comparator core cmp_pair is simulated as extracted from its layout (capacitance only),
and every other block as its schematic with junction areas and estimated wire loads. No figure
comes from the model, which is not built yet. Each figure is the worst over the corners listed,
at the corner named. The five corners are tt, ss_cold, ss_hot, ff_hot and ff_low.

| Row | Limit | Figure | Bench and corners |
|---|---|---|---|
| conversion_typ | at most 1 LSB | 0 LSB | conv6, tt |
| conversion | at most 1 LSB | 0 LSB | conv6, all five |
| strike_caught | 0 missed | 0 | strike, all five |
| strike_code | at most 1 LSB | 0 LSB | strike, all five |
| offset_difference | sigma at most 6 mV | 2.59 mV | offset, tt, 30 samples |
| decision_time | at most 4 ns | 1.98 ns (ss_cold), 1.55 ns (ss_hot) | tdec, ss_cold and ss_hot |
| wakeup | at most 2 us | 1.58 us | wake, all five |
| power | at most 350 uW | 101.6 uW | conv6, tt |
| sndr | at least 46 dB | not built | model |
| model_agreement | at most 1 LSB | not built | agree |
| logic_bench, reset_unknowns | 0 | not built | logic |
| setup_slack, hold_slack, route_violations | 0 or more, 0 | not built | flow |
| pd_current (stretch) | at most 5 uA | 2.88 uA | pdn, ff_hot |
| strike_all_bits (stretch) | 0 missed | 0 | strike8, all five |

The project adds rows of its own, from the design review.

| Row | Limit | Figure | Bench and corners |
|---|---|---|---|
| conversion_edges_outer | 0 wrong codes | 0 | edges_outer, all five |
| conversion_edges_inner | 0 wrong codes | 0 | edges_inner, all five |
| conversion_mismatch | at most 1 LSB in every sample | 1 LSB in four samples, 0 in one | conv6_mismatch, tt, 5 samples |
| top_switch_leak | at most 20 nA | 1.59 nA (ff_low) | edges_outer, all five |
| kick_shift | at most 0.1 LSB | 0.023 LSB (ff_hot and ff_low) | kick, all five |
| track_tau | at most 8 ns | 1.61 ns (ss_cold) | track, all five |
| track_tau_spread | at most 0.7 ns | 0.46 ns (ss_cold) | track, all five |
| track_top_peak | at most 0.3 V above VDD | 0.40 V below VDD (ss_cold) | track, all five |
| track_off_leak | at most 1 uA | 0.25 uA (ff_low) | track, all five |
| strike_false_upset | 0 | 0 | strike, all five |
| strike_regen | 0 missed | 0 | strike_regen, all five |

`signoff/cmp_pair.toml` passes on the drawn core: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match of 62 devices and 7 ports, 1308 um2, and the decision time of the
core alone (core_decision_time, at most 4 ns) met at ss_cold. The planted layout fault
(`tests/faults/uncrossed_inputs.patch`) turns its LVS from a match into a failure, and the planted
input-switch fault (`tests/faults/regular_vt_input_switch.patch`) fails track_tau_spread.

Note that conversion_mismatch is met at its limit, not with margin. The six conv6 inputs lie 0.33
to 0.47 LSB from their transitions, and the untrimmed offset of the primary comparator (2.6 mV
sigma for the pair's difference at the comparator, about 1.4 times that at the input because of the
top-plate attenuation) moves a code by one LSB in four of the five samples. The edges and kick rows
hold the nominal circuit to a quarter and a tenth of an LSB. The crossing corners (ss at 1.62 V and
-40 C with R and C low, ff at 1.98 V and 125 C with R and C high, sf and fs) are recorded in
`doc/crossings.md`. The budget of VCM within 30 mV by the first sample holds at every crossing
except the wake from VDD at ff_hot_highrc, where VCM is 54 mV high, and the first word is still
right there. Rows not yet met or not yet built are listed in `signoff/pending` with their reason.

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
of the layout script that drew it. The one above was drawn at revision 778136b, and the layout
script has not changed since.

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
