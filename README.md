# Obelisk-Twin

Obelisk-Twin is an 8-bit, 2 MS/s differential SAR ADC hard macro for SKY130, made for the
housekeeping channels of a radiation-tolerant processor (core-supply droop and the die
temperature sensor). It samples a 2.4 Vpp differential input around mid-supply on the bottom
plates of two binary MIM arrays, against a 1.2 V reference and a 32 MHz bit clock.

The top plates are reset to VCM = 0.625 VDD while the input is tracked, and each carries a
0.8 pF capacitor to VSS besides its array, so that a plate swings by 0.7 of the input and stays
about 0.25 V under VDD through a full-scale conversion at 1.62 V. Each DAC driver unit drives its
bottom plates through a 4.5 kOhm poly resistor, which makes the bottom-plate impedance the same
whichever rail a plate is on, so the comparators' kickback can not turn into a code-dependent
offset, and lets every plate settle before the comparators decide.

Two StrongARM comparators read the same top plates with crossed inputs. A single-event transient
inside one of them makes their decisions differ, and the controller then decides that bit again
at the same DAC state in one of six spare cycles. A strike that is caught sets UPSET with a
correct word. A disagreement that repeats in the same sense is taken as offset, and the primary
comparator's bit is used.

The controller keeps every register three times, and each copy loads the vote of the three
copies' next states, so a single upset in a controller register is outvoted at once and
rewritten at the next edge. Its outputs come from voters, and no single register upset changes
what the pins show.

## Block diagram

```
 VINP -[tgate units]--+                              +------- cmp_pair (drawn core) --------+
                      +- bottom plates -[cdac]- TOPP -+- A: in+ TOPP, in- TOPN - SR - DA ---+--+
 VREF -[dac_driver units, 4.5 kOhm each]+ 0.8 pF -|   |                                      |  |
 VINN -[tgate units]--+                              +- B: in+ TOPN, in- TOPP - SR - DB ---+--+
                      +- bottom plates -[cdac]- TOPN                                        |  |
 VREF -[dac_driver units, 4.5 kOhm each]+ 0.8 pF -|   CLKC - own clock buffer per comparator   |
        TOPP, TOPN -[top_switch]- VCM (0.625 VDD) -[cm_divider]- PDB                         |
 CLK, PD -[clock_gen]- CLK_INT, CLKC, top, input and driver phases                          |
 START -----[sar_controller, three voted copies, SystemVerilog in d_cosim] <-- DA, DB ------+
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

<!-- results table: written by doc/results.py from report.json; do not edit by hand -->

Every figure below is from the CI run of revision 71b418f (`.ci/run` on a clean clone). Each is the worst over the corners that its row runs at, named with the corner where it occurred. Rows of the logic, controller-upset and flow benches run once and show tt; the flow times its own Liberty corners.

| Configuration | Row | Figure | Limit | Worst corner | Status |
|---|---|---|---|---|---|
| obelisk | conversion_typ | 0 LSB | at most 1 | tt | pass |
| obelisk | conversion | 0 LSB | at most 1 | tt (worst of 5) | pass |
| obelisk | strike_caught | 0 | at most 0 | tt (worst of 5) | pass |
| obelisk | strike_code | 0 LSB | at most 1 | tt (worst of 5) | pass |
| obelisk | offset_difference | 2.653351 mV | at most 6 | tt, sigma of 30 samples | pass |
| obelisk | decision_time | 1.97652 ns | at most 4 | ss_cold (worst of 2) | pass |
| obelisk | wakeup | 1.57925 us | at most 2 | tt (worst of 5) | pass |
| obelisk | power | 133.7787 uW | at most 350 | tt | pass |
| obelisk | sndr | 49.3489 dB | at least 46 | ss_cold (worst of 5) | pass |
| obelisk | model_agreement | 0 LSB | at most 1 | tt (worst of 5) | pass |
| obelisk | logic_bench | 0 | at most 0 | tt | pass |
| obelisk | reset_unknowns | 0 | at most 0 | tt | pass |
| obelisk | setup_slack | 0.546 ns | at least 0 | tt | pass |
| obelisk | hold_slack | 0.274 ns | at least 0 | tt | pass |
| obelisk | route_violations | 0 | at most 0 | tt | pass |
| obelisk | track_tau | 1.90237 ns | at most 8 | ss_cold (worst of 5) | pass |
| obelisk | track_tau_spread | 0.544117 ns | at most 0.7 | ss_cold (worst of 5) | pass |
| obelisk | track_top_peak | -0.427256 V | at most 0.3 | ss_cold (worst of 5) | pass |
| obelisk | track_off_leak | 0.251997 uA | at most 1 | ff_low (worst of 5) | pass |
| obelisk | conversion_edges_outer | 0 | at most 0 | tt (worst of 5) | pass |
| obelisk | conversion_edges_inner | 0 | at most 0 | tt (worst of 5) | pass |
| obelisk | conversion_mismatch | 1 LSB | at most 1 | tt (worst of 5) | pass |
| obelisk | model_edges_outer | 0 | at most 0 | tt (worst of 5) | pass |
| obelisk | model_edges_inner | 0 | at most 0 | tt (worst of 5) | pass |
| obelisk | model_mismatch | 0 | at most 0 | tt (worst of 5) | pass |
| obelisk | top_switch_leak | 2.80421 nA | at most 20 | ff_low (worst of 5) | pass |
| obelisk | kick_shift | 0.0733333 LSB | at most 0.1 | ff_low (worst of 5) | pass |
| obelisk | strike_false_upset | 0 | at most 0 | tt (worst of 5) | pass |
| obelisk | controller_output_delay | 0.525 ns | at least 0 | tt | pass |
| obelisk | controller_wrong_words | 0 | at most 0 | tt | pass |
| obelisk | controller_unrepaired | 0 | at most 0 | tt | pass |
| obelisk | settling_error | 0.01702 LSB | at most 0.02 | ff_hot (worst of 5) | pass |
| obelisk | strike_regen | 0 | at most 0 | tt (worst of 5) | pass |
| obelisk | verdict | PASS | | | |
| cmp_pair | drc of cmp_pair | no violation |  |  | pass |
| cmp_pair | lvs of cmp_pair | 62 devices and 7 ports match |  |  | pass |
| cmp_pair | core_decision_time | 1.97623 ns | at most 4 | ss_cold | pass |
| cmp_pair | verdict | PASS | | | |
| cdac | drc of cdac | no violation |  |  | pass |
| cdac | lvs of cdac | 342 devices and 11 ports match |  |  | pass |
| cdac | weight_error | 0.0392603 LSB | at most 0.1 | ff_hot (worst of 3) | pass |
| cdac | verdict | PASS | | | |
| tgate | drc of tgate | no violation |  |  | pass |
| tgate | lvs of tgate | 5 devices and 6 ports match |  |  | pass |
| tgate | ron_spread | 1.6199 kOhm | at most 2.5 | ss_cold | pass |
| tgate | verdict | PASS | | | |
| dac_driver | drc of dac_driver | no violation |  |  | pass |
| dac_driver | lvs of dac_driver | 7 devices and 6 ports match |  |  | pass |
| dac_driver | ron_mismatch | 2.396621 % | at most 5 | sf (worst of 5) | pass |
| dac_driver | verdict | PASS | | | |
| top_switch | drc of top_switch | no violation |  |  | pass |
| top_switch | lvs of top_switch | 4 devices and 6 ports match |  |  | pass |
| top_switch | open_switch_leak | 5.482507 nA | at most 20 | ff_low | pass |
| top_switch | verdict | PASS | | | |

<!-- end of results table -->

`doc/datasheet.md` is the user guide of the macro. It holds the same table, and its plots show
the conversion timing, a caught strike, the transfer curve with DNL and INL, and the spectrum.
The records outside CI each name the run that made them: `doc/linearity.md` and `doc/upsets.md`
hold the model's ramp-histogram linearity and its false UPSET rate at every corner,
`doc/controller_upsets.md` the controller's single and double register flips,
`doc/strike_map.md` one 100 fC strike into each class of net of the analog macro,
`doc/trip_spread.md` the comparators' trip points in the converter over 30 mismatch samples, and
`doc/settling.md` the settling row at every corner at CI's tolerance and at reltol 1e-5.
`doc/crossings.md` holds the crossing corners (ss at 1.62 V and -40 C with R and C low, ff at
1.98 V and 125 C with R and C high, sf and fs). Rows not yet met are listed in `signoff/pending`
with their reason.

Each drawn cell has a configuration of its own that judges it alone: DRC in the PDK's KLayout deck
and in Magic's full rules, LVS against its schematic, and one row on its extraction.

| Configuration | Cell | Row |
|---|---|---|
| `signoff/cmp_pair.toml` | comparator core | decision time at 1 mV, ss_cold, at most 4 ns |
| `signoff/cdac.toml` | capacitor array, one side | each bit's weight against its binary share, at most 0.1 LSB |
| `signoff/tgate.toml` | input switch unit | on-resistance spread from 0.2 to 1.45 V at ss_cold, at most 2.5 kOhm |
| `signoff/dac_driver.toml` | DAC driver unit | pull-up against pull-down resistance through the poly resistor, at most 5 %, also at sf and fs |
| `signoff/top_switch.toml` | top-plate switch | open switch's current out of a plate 0.25 V under VDD at ff_low, at most 20 nA |

Every converter bench simulates the five drawn cells as extracted (capacitance only), and the
clock generator, divider and line drivers as schematics. Seven planted faults are patches that
`signoff run` applies to a copy of the project, and each must turn a passing row into a failing
one.

| Patch | Fault | Row that fails |
|---|---|---|
| `tests/faults/uncrossed_inputs.patch` | comparator B's inputs drawn straight instead of crossed | LVS of cmp_pair |
| `tests/faults/b7_unit_on_b6.patch` | one B7 unit of the array wired to the B6 strap | weight_error of cdac |
| `tests/faults/regular_vt_input_switch.patch` | input switch of regular-Vt devices, in layout and schematic alike | track_tau_spread |
| `tests/faults/tgate_well_on_input.patch` | the input switch's n-well tied to its input and left unsteered, in layout and schematic alike | track_off_leak |
| `tests/faults/dummy_on_b1.patch` | the array's dummy unit wired to the B1 line, in layout and schematic alike | sndr, through the weights that the model bench extracts |
| `tests/faults/unflagged_opposite_disagreement.patch` | the opposite disagreement taken as not DA without UPSET | logic_bench |
| `tests/faults/unvoted_register.patch` | each copy of the spare-cycle count loads its own next state, not the vote | controller_unrepaired |

## DAC settling

Each trial's DAC step must settle in the high half of its cycle, after the controller's 4 ns
output delay, before the comparator clock rises at the falling edge. With the arrays drawn, the
bottom-plate straps added 60 to 100 fF to the 180 fF of unit capacitors on each driver unit, and
the plates settled with 3.1 ns at ss_cold and 3.5 ns at ss_hot, so the top-plate difference was
up to 0.09 LSB at the comparator from its settled value when the comparators decided (runs of
revision 9684455 with the clock held 40 ns longer, described in `doc/failures.md`). Each driver
unit is now two of the first cut's units in parallel (a 4.5 kOhm resistor and switches twice as
wide), with the driver enables and the DAC line drivers doubled, and the settling_error row holds
the difference to 0.02 LSB at every corner (`benches/settling.py`, `doc/settling.md`). The
comparator clock's timing is unchanged, so the decision keeps the whole low half of the cycle.

The repair costs power: 133.8 uW at tt in the CI run of 71b418f against 107.3 uW in that of
10bdacc, from charging the wider switches' gates and the doubled buffers. The switches' share of
each unit's path is unchanged, so the pull-up still matches the pull-down within 2.4 % (sf) and
the code-dependent kick stays within the kick_shift figure above; it moved from 0.067 LSB at
ff_hot to 0.073 LSB at ff_low between the two runs, within about one step of the kick bench's
search.

## Hardened controller

`rtl/sar_controller.sv` holds all 54 register bits of the controller (the power-down
synchroniser, state, counters, SAR word and outputs) in one packed struct, and keeps three copies
of it. Each copy has its own next-state logic and loads the bitwise majority of the three next
states, so a copy that an upset flips is outvoted at the next edge and rewritten. TRACK, CMP_EN,
the DAC word, CODE, VALID and UPSET come from voters on the three copies. Synthesis would merge
three equal copies into one, so the copy module carries `keep_hierarchy`, and the flow checks
that the routed block holds three times the 54 bits of one copy.

| Figure | Hardened | Plain |
|---|---|---|
| registers | 162 | 57 |
| cell area | 10768 um2 | 3412 um2 |
| setup slack, ss_n40C_1v60 | 0.546 ns | 0.897 ns |
| hold slack, worst of ff_n40C_1v95 and ff_100C_1v95 | 0.274 ns | 0.163 ns |
| clock port to the slowest analog output, ss_n40C_1v60 | 3.475 ns (DAC7) | 2.763 ns (DAC7) |
| closest two copies of one register bit | 2.72 um | |

The hardened figures come from the flow bench of the CI run of revision 10bdacc, and the plain
ones from a run of `flow/run.sh` at revision 8a953d1, the last plain controller. The plain block
held 57 registers for its 54 bits, because Yosys recoded its two state machines one-hot. The
hardened copies keep the binary codes, because the state lives in the struct. The transistor
benches run the controller's outputs 4 ns after the clock edge, above the hardened block's
3.475 ns.

The controller-upset bench (`tests/logic/upset_tb.sv`, bench `controller_upset`) runs the model
with the controller inside and flips one bit of one copy after every edge from the power-down
release to the end of the third frame, 14,094 flips in all, with strikes through the model's
strike inputs in the first two frames so that the re-decision registers hold live values. No
flip changed CODE, VALID, UPSET or an analog output, and every flipped copy agreed with the other
two again two edges later (CI run of revision 10bdacc). The vote can't mend two copies of one bit
flipped in the same cycle, and one ion track across two neighbouring copies can do that. The
placed block puts two copies of one bit (DAC_N[3]) 2.72 um apart, and the flow places the copies
with no constraint that keeps them apart. `doc/controller_upsets.md` (from `make
controller-upsets`) lists every register and what a few such double flips do to the words.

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
of the layout script that drew it. The one above was drawn at revision ee4e3e5.

| Port | Layer | Place |
|---|---|---|
| VDD | met1 | bridge between the n-tap rings, on the centre line |
| VSS | met1 | bridge between the lower p-tap rings, on the centre line |
| CLKC | met2 | on the centre line |
| TOPP, TOPN | met3, met2 | stacked at the input crossing, on the centre line |
| DA, DB | met3 | output column of each comparator |

The struck nets DIPA, DINA, OUTPA, OUTNA, DIPB, DINB, OUTPB and OUTNB and each comparator's own
clock, CLKA and CLKB, are labelled on met3, so the benches reach them by the same name in the
schematic and in the flat extraction. The strike benches trigger every strike from the struck
comparator's clock. The ports sit inside the cell, so the level above reaches them from above.

## Capacitor array layout

One side's array, cell cdac, is drawn by `layout/cdac.tcl` on a fixed 4 um pitch, and `make
layout` writes it to `build/layout/cdac.gds` beside the core. Both sides of the converter use it.

![cdac layout](doc/cdac_layout.png)

The 255 bit units and the dummy are 2 x 2 um cap_mim_m3_1 units on a 16 x 16 grid. B7 to B2 are
placed in groups of four mirrored about both axes, so every bit's centroid lies on the array's
centre and a linear gradient moves every weight in proportion. B1, B0 and the dummy form the
central group. A ring of 68 units and one more row of 18 surround the grid with their top plates
on TOP and their bottom plates on VSS. These 86 units are the 0.8 pF attenuation capacitor, and
they give every edge unit the same neighbours as an inner one. Each bit's bottom plates are
strapped on metal 2 under the plates and led to metal 1 buses under the bottom rows, so no
bottom-plate wire runs on metal 3 between top plates, and via2 stays out from under the MIM caps.
TOP is joined on metal 4 along each row. The script prints the unit map and each bit's centroid,
and stops if a bit has the wrong number of units. The picture above was drawn at revision
adf7491.

| Port | Layer | Place |
|---|---|---|
| TOP | met4 | west edge |
| B7 to B0, BD, VSS | met1 | buses at the west edge, under the bottom rows |

## Front-end layout

The three cells of the sampling front end are drawn in Magic with the kit's generators, each by
a script of its own on a fixed plan: `layout/tgate.tcl`, `layout/dac_driver.tcl` and
`layout/top_switch.tcl`. `make layout` writes them beside the core and the array. Each n-well that
the circuit steers is its own well with its steering devices beside it, inside a VSS p-tap ring,
and each well is labelled (WELL), so that a strike bench reaches it. The input switch and the
driver draw each device as one finger of the schematic's width, because the kit's models depend
on a finger's width (see `doc/failures.md`).

| Cell | Size | Plan | Printed by its script at revision 98f3b27 |
|---|---|---|---|
| tgate | 5.10 x 17.41 um | one 12/0.5 um LVT PMOS finger in the steered well with xmwp and its n-tap, the 3.2/0.5 um LVT NMOS and xmwn in the substrate below, xmwh in a VDD well of its own; A on met2 at the west edge, B on met2 at the east edge | steered well 35.7 um2, diffusion 4.65 um2 on A and 4.41 um2 on B |
| dac_driver | 5.81 x 39.23 um | the two 36/0.35 um LVT PMOS as one series stack of two fingers (VREF, RAIL, DRIVE) with the well's steering PMOS above it in the same well; the NMOS stack and the 0.69 x 7.8 um res_high_po between DRIVE and OUT in a second VSS ring | steered well 91.2 um2, no diffusion on OUT, 11.8 um2 on DRIVE |
| top_switch | 22.45 x 19.17 um | the 192/0.15 um PMOS as six pairs of 16 um fingers, each pair sharing its drain on TOP, the 16/0.15 um NMOS as one such pair, n-taps on the steered well beside every finger, the well held by an 8 um PMOS to VDD while open and a 4 um one to VCM while tracking | diffusion on TOP 31.7 um2 of PMOS and 2.6 um2 of NMOS drain, steered well 228.6 um2 |

![tgate layout](doc/tgate_layout.png) ![dac_driver layout](doc/dac_driver_layout.png) ![top_switch layout](doc/top_switch_layout.png)

The three pictures were drawn by `layout/plot_layout.py` from the layouts of the scripts at revision
98f3b27.

## Commands

```
make sim         # six conversions at tt, with each code beside its ideal one
make layout      # draws the comparator core, the array and the three front-end cells into build/layout/
make layout-png  # draws each drawn cell's picture into doc/ from them
make crossings   # each block's shortest bench at the crossing corners, outside CI, into doc/crossings.md
make logic       # controller bench and reset test in Icarus
make controller-upsets  # single and double register flips in the controller, into doc/controller_upsets.md
make flow        # the controller through the stock OpenROAD flow, timed at four Liberty corners
make linearity   # model ramp histogram at tt, nominal and with mismatch, into doc/linearity.md
make upset-rate  # model false UPSET and lost words at every corner, into doc/upsets.md
make strike-map  # one 100 fC strike into each class of net of the analog macro, into doc/strike_map.md
make trip-spread # the comparators' trip points in the converter over 30 mismatch samples, into doc/trip_spread.md
make settling-record  # the settling bench at CI's tolerance and at reltol 1e-5, every corner, into doc/settling.md
make datasheet-runs plots   # the tt runs behind the datasheet's plots, then the plots
make test        # builds the controller and the core, runs the project's tests, then signoff run on every configuration
```

`make test` is what CI runs (`.ci/run`). It needs the machine's ngspice 45, Verilator 5, Magic 8.3,
Icarus Verilog 13, OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, the
sky130A PDK under `PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for the plots), and the
sign-off command `signoff`, which the project does not contain. `signoff` judges every row of `signoff/obelisk.toml` at the corners of the locked
limits, and the drawn blocks' DRC, LVS and extraction in `signoff/cmp_pair.toml`, `signoff/cdac.toml`, `signoff/tgate.toml`, `signoff/dac_driver.toml` and `signoff/top_switch.toml`. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI prints, and nothing is signed off then.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: cmp_pair and strongarm, cdac, tgate, top_switch, dac_driver, cm_divider, clock_gen, line_driver, and the top level obelisk_adc |
| `layout/` | the Magic scripts that draw cmp_pair, cdac, tgate, dac_driver and top_switch, and the script that draws their pictures |
| `crossings/` | the configuration of the crossing corners and the script that writes `doc/crossings.md` |
| `rtl/` | the triplicated SAR controller and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the macro, with the controller RTL inside |
| `benches/` | ngspice testbenches, the word decoder that reads their output, and the model bench (`benches/model/`) |
| `flow/` | the controller's OpenROAD flow script, configuration, constraints, register list and report parser |
| `records/` | the configuration and report script of the model records outside CI |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | the controller bench, reset test and controller-upset bench, unit tests of the scripts, their cases, and the planted faults |
| `doc/` | datasheet and its plots (`doc/plots.py`), the results table's writer (`doc/results.py`), design review, design failures, records, crossing runs, bench CPU times and the layout pictures |
