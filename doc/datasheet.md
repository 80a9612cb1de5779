# Obelisk-Twin datasheet

Obelisk-Twin is an 8-bit, 2 MS/s differential SAR ADC hard macro for SKY130, made for the
housekeeping channels of a radiation-tolerant processor. It samples a 2.4 Vpp differential input
on the bottom plates of two binary MIM arrays against a 1.2 V reference, with a 32 MHz bit clock.
Two StrongARM comparators read the same top plates with crossed inputs. A single-event transient
in either of them makes their decisions differ, and the controller decides that bit again in a
spare cycle, so that a caught strike gives a correct word with UPSET set.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 125 C |
| VREF | input | 1.2 V reference, the high rail of the DAC drivers |
| VINP, VINN | input | differential input, vd = VINP - VINN from -1.2 V to +1.2 V, common mode VDD/2 |
| CLK | input | 32 MHz bit clock, 50 % duty |
| START | input | sampled on the rising CLK edge and kept until a frame can begin; held high, the ADC converts every 16 clocks |
| PD | input | power-down, active high, asynchronous; also the controller's reset |
| CODE[7:0] | output | last valid word |
| VALID | output | high for one CLK cycle after every frame that yields a word, whether or not the code repeats |
| UPSET | output | set with a word in which a strike was caught, or with a frame that gave no word |

One LSB is 2 VREF / 256 = 9.375 mV, and the ideal code is clamp(floor(vd / LSB) + 128, 0, 255),
so the 127 to 128 transition lies at vd = 0.

## Conversion timing

A frame is 16 CLK cycles, and the controller changes its outputs after the rising edge. The
comparators evaluate while CLK is low, and their SR latches hold the decision through the next
rising edge, where the controller reads DA and DB. DA is high when the DAC is above the input, so
the trial bit is not DA.

| Cycle | Action |
|---|---|
| 0 rising edge | tracking starts: drivers off, then top-plate switches closed, then input switches closed; DAC word 1000 0000 |
| 0, 1 | tracking |
| 2 rising edge | sample: top-plate switches open first, input switches about 1 ns later, then drivers on |
| 2 to 15 | one decision per cycle: eight bits and up to six re-decisions |
| next 0 rising edge | CODE, VALID and UPSET are updated for this frame |

The input must settle within the two tracking cycles (62.5 ns). The switches' time constant is
under 2 ns at every corner. The conversion benches drive each pin through 200 Ohm. While the arrays
track, each pin loads the source with more than the arrays' 2.4 pF, because the input switches,
the drivers' outputs and the array's wiring add to it. A source sized for 2.4 pF alone settles
too slowly: in a transistor run of the whole macro outside the project's benches, 3.7 kOhm per
pin gave codes several LSB off.

Each trial's DAC step settles in the high half of its cycle. The controller's new word reaches
the drivers about 4.5 ns after the rising edge, and each bottom plate then settles through its
driver units with a time constant of about 1.6 ns at ss_hot, the slowest corner, so the
comparator clock rises at the falling edge with the residue settled. At that rise the top-plate
difference lies within the settling_error figure below of its value in the same frame with the
clock held 30 ns longer, over every trial after the MSB of conversions at +1.13 V and -1.13 V and
the MSB trial half an LSB over mid-scale, at every corner and still so at reltol 1e-5
(`doc/settling.md`). At the hot corners most of that figure is not the DAC: while the comparators
reset, their floating tail nodes charge through the input devices and pull the higher plate up by
a fraction of a millivolt, more the larger the residue, so it is largest on trials 20 LSB or more
from a transition, where it can't change a decision. In the held runs of `make settling-record`
at revision 98f3b27 the plate difference of the worst trial still moves by 0.010 LSB at ff_hot
and ff_low, and 0.007 LSB at ss_hot, between 25 ns after the edge, when the DAC has settled to a
millionth of its step, and the held clock's rise.

![Conversion timing](timing.png)

The diagram is one frame of a transistor run at tt with vd = 20 mV (`benches/waveforms.sp`, the
waveforms run of `make datasheet-runs` at revision cf1edcd). DA and DB agree in every
decision, the MSB trial (DAC7) stays set, and the word 130 appears with VALID at the
first rising edge of the next frame. DAC6 is the second trial, cleared one cycle later because
DA was high.

## Wake-up and power-down

Hold PD high while VDD comes up, and release it once the supply has settled, because PD is the
controller's only reset. With PD low through power-up, the first words can be wrong with VALID
high.

PD high resets the controller at once (CODE = 0, VALID = 0, UPSET = 0, no pending START), stops
the clock at the CLK input, turns off the common-mode divider, opens every switch and holds the
comparators in reset. CLK may keep running while PD is high, as it does in the pd_current bench.

When you release PD, it is synchronised in two cycles, and the arrays then track for 32 cycles
while the top-plate common mode settles. The first sample is taken at the 37th rising CLK edge
after release and the first VALID at the 51st, which is 1.58 us after release when PD falls
12.5 ns before an edge, as in the wake bench. A START that arrives during wake-up is kept.
Release PD while CLK is low, because CLK is gated by PD and a release in the high phase makes a
rising edge at once.

## Upset flag

On a disagreement (DA differs from DB) the DAC is left as it is and the bit is decided again in
the next cycle.

| First decision | Re-decision | Result |
|---|---|---|
| disagree | agree | their bit is taken and UPSET is set for the frame (a strike was caught) |
| disagree | the same disagreement | not DA is taken and UPSET is not set by it, because the residue lies within the comparators' offset difference |
| disagree | the opposite disagreement | UPSET is set and the bit is decided once more (agree: their bit; disagree: not DA) |
| any disagreement with no cycle left for its re-decision | | the frame ends with VALID low, UPSET high and CODE unchanged |

Eight bits and six re-decisions fill the 14 decision cycles exactly. For a strike inside one
comparator (its integration and regeneration nodes, its own clock, its SR latch, and DA or DB up
to the controller's read edge), treat a frame with UPSET high and VALID high as a correct word in
which a strike was caught, and a frame with UPSET high and VALID low as a lost sample. A strike on
a net that both comparators read moves both alike and is not flagged; see "Strikes outside the
comparators" below.

![A caught strike](strike.png)

The waveform is the second frame of the same run, with a 100 fC strike into DIPA, the drain of comparator
A's input device, 0.05 ns after its own clock CLKA rises in the MSB decision, so that it lands in
integration. DA stays high while DB falls, so the
two disagree, and in the next cycle both decide low. The frame gives the unstruck word with
UPSET high.

Noise can also set UPSET with no strike, when a residue lies within a fraction of a millivolt of
a comparator's trip point, so that noise alone makes the two disagree, and the re-decision then
agrees. Over a slow full-scale ramp the model gives a false UPSET in 3.5 % of frames at tt, from
2.7 % at ss_cold to 5.7 % at ff_low with mismatch, and no frame without a word
(`doc/upsets.md`, from `make upset-rate` at revision cf1edcd). The word of such a frame is right,
so count strikes from UPSET only against this background, and take VALID low as the only sign of
a lost sample.

### Strikes outside the comparators

The pair catches what happens inside one comparator: its integration and regeneration nodes, its
own clock, its SR latch, and DA or DB up to the controller's read edge. A strike on a net that both
comparators read moves both alike, so they agree on the wrong bit. `doc/strike_map.md` (from `make
strike-map` at revision 870b95a) strikes each class of net once with 100 fC at its worst moment:

| Outcome at tt | Nets |
|---|---|
| caught (UPSET with the unstruck word) | DA and DB just before the read edge, each SR latch's other node |
| harmless | the top switches' wells, a driver's well, a DAC line, VCM while tracking, CLKC, each comparator's own clock, the sampling phases |
| wrong word, UPSET low | either top plate before or during the MSB decision (4 LSB), a bottom plate during a decision (1 LSB at the struck input, up to about 6 LSB at others), an input switch's well (1 LSB, up to about 2 LSB), CLK_INT (7 LSB, with VALID a cycle early) |

The nets that gave a wrong word with no flag hold 604.8 um2 of diffusion and well, one instance
of each, with each top switch's 228.6 um2 well counted in its plate's share; counted over every
instance in the macro (40 input switch wells, for example) they hold 2046.4 um2. That is the
macro's unflagged cross-section for 100 fC, against the comparators' nodes, which UPSET covers. A
strike on CLK_INT is an extra clock edge for the controller, whose three register copies share
that clock, so the vote does not cover it either.

### Upsets in the controller

Every controller register is held three times and each copy loads the vote of the three next
states, so an upset in one copy of any register changes nothing at the pins and is mended at
the next rising edge. UPSET does not report it, because nothing goes wrong. In the
controller_upset bench, one flip of one bit of one copy after every edge of a wake-up, idle
cycles and three frames (14,094 flips, strikes in the first two frames) changed no CODE, VALID,
UPSET, TRACK, CMP_EN or DAC bit, and every flipped copy agreed with the other two again two
edges later (`doc/controller_upsets.md`, from `make controller-upsets` at revision 4bfb706).

The vote fails when two copies of one bit are flipped in the same cycle. Then the flipped value
wins, all three copies take it, and the frame can end with a wrong word and no flag, as the
double flips in `doc/controller_upsets.md` show. In the routed controller the two nearest copies
of one bit (DAC_N[3]) are 2.72 um apart, so a single ion track that crosses two neighbouring copies is the
controller's remaining unflagged case.

## Characteristics

Every figure below comes from the CI run of revision 71b418f (`.ci/run` on a clean clone, which
runs `signoff run` on `signoff/obelisk.toml` and on the five configurations of the drawn cells).
Each is the worst over the corners that its row names, at the corner given. The five corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_hot (1.98 V, 125 C) and
ff_low (1.62 V, 125 C), all with VREF = 1.2 V. In the transistor benches the comparator core, both
capacitor arrays, the input switches, the DAC drivers and the top switches are their extractions
from the drawn layout (capacitance only), and the clock generator, divider and line drivers their
schematics with junction areas and estimated wire loads. The model rows take every parameter from
block runs of the same kind at the same corner. The controller's outputs reach the analog blocks
4 ns after the clock edge in every transistor bench.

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

The front end's cells each pass both DRC decks and LVS in their own configuration. The input
switch unit (89 um2) spreads its on-resistance over 0.2 to 1.45 V by the ron_spread figure
above, against 2.5 kOhm: the converter's tracking spread may be 0.7 ns at ss_cold, the source,
the top switch and VCM's recovery take about 0.25 ns of it, and one unit charges 179 fF (16 unit
capacitors at cap high). A regular-Vt unit spreads by 485 kOhm (`benches/tgate_ron.sp` at
ss_cold on a copy with `tests/faults/regular_vt_input_switch.patch` applied, revision 98f3b27). The driver unit (233 um2) pulls up
and down through its 4.5 kOhm resistor with 4.57 and 4.54 kOhm at tt, and the two stay within
the ron_mismatch figure above of each other at tt, ss_cold, ff_hot, sf and fs, the worst at sf,
where the fast PMOS and slow NMOS pull apart. A 10 % difference would add about 0.05 LSB of
code-dependent kick. The top switch (430 um2) passes the open_switch_leak figure above out of a
plate 0.25 V under VDD at ff_low; in `benches/top_switch_leak.sp` at ff_low an LVT PMOS in its
place leaks 157 nA and a well left on VCM 273 nA (copies of the cell made for those runs, not
kept as faults).

The drawn core passes DRC in the PDK's KLayout deck and in Magic's full rules, its LVS matches 62
devices and 7 ports, and it covers 1308 um2 (35.3 x 36.8 um). The drawn array passes both DRC
decks, its LVS matches 342 devices and 11 ports, it covers 5354 um2 (71.2 x 75.2 um), and its
extraction adds 999 fF of wiring capacitance. Its attenuation, the top-plate step for all 256
units over the bottom-plate step with the array alone, is 0.742 at tt.

In every strike bench each strike starts 0.05 ns after the struck comparator's own clock passes
VDD/2 (strike_regen: in regeneration, 0.17 to 0.43 ns after it), and each carries 99.6 to
100.9 fC. In the strike bench the top plates differ by 20.6 to 21.1 mV at the struck decision.

In power-down at ff_hot, VDD supplies 3.11 uA and the reference sinks 0.23 uA, so the VREF source
must be able to sink that current while PD is high. pd_current adds the two by magnitude.

The conversion codes are whole numbers, so their margin shows in the edge rows: inputs 0.25 LSB
either side of transitions convert right at every corner, and the code-dependent kickback stays
within the kick_shift figure above.

The offset row's figure is the sigma of the difference between the two comparators' trip points,
with their inputs driven through 200 Ohm and each decision taken from a fresh reset, referred to
the top plates. In the converter a comparator trips where the floating-plate search of
`doc/trip_spread.md` finds it: over 30 mismatch samples at tt (`make trip-spread` at revision
98f3b27), comparator A's trip point spreads 3.12 mV sigma and B's 3.33 mV sigma at the pins, from
-6.2 to +8.1 mV, and their difference 4.79 mV. Three things separate the two figures. The offset
row is referred to the plates, which swing by 0.71 of the input, so the same offset is 1.4 times
larger at the pins; it is the difference of two comparators, 1.4 times one comparator's spread;
and in the converter the plates float, so each comparator's kick and the other's move them during
the decision, and each decision follows another a cycle earlier. Referred back to the plates, the
converter's difference spreads 3.4 mV against the offset row's 2.65 mV, so the floating plates
and the decision history add about 30 %, within what two sigmas from 30 samples each (13 %
uncertain) can tell apart. Judge offset at the pins by the converter's figure: a trip point of
1 LSB (9.4 mV) lies about three sigma out, so a code beside a transition can move by one in some
parts. If your application needs a smaller offset error, calibrate it out at the chip level.

The model agrees with the transistors code for code on both edge stimuli at every corner and on
the five mismatch samples. Before the arrays were drawn, one mismatch sample gave one differing
code, at an input 0.0016 LSB from a trip point, below the 31 uV resolution of the trip-point
search, so agreement to the code is not assured for an input that close to a trip point.

## Linearity and spectrum

The transfer curve, DNL and INL below come from the real-number model at tt (the nominal run of
`make linearity` at revision 0d1c06c, on the extracted arrays), by the ramp-histogram method with
about 78 hits a code. Over the nominal run and four mismatch samples, DNL lies between -0.095 and
+0.084 LSB and INL within 0.086 LSB, with no missing code (`doc/linearity.md`). At this count one hit is 0.013 LSB of DNL, so the
figures are near the method's own resolution.

![Transfer curve, DNL and INL](transfer.png)

![Spectrum at -0.5 dBFS](spectrum.png)

The spectrum is that of the model bench at tt, the model run of `make datasheet-runs` at revision
cf1edcd, with an SNDR of 49.44 dB. The timing, strike, transfer and
spectrum plots are drawn by `make plots` (`doc/plots.py`) from the run folders named with each.

The model's comparator noise is an estimate from .noise of the comparator held in its integration
phase, weighted by the integration window, because ngspice's devices make no noise in a transient
run. It is 0.20 to 0.33 mV rms at the top plates over the corners, well under the quantisation
noise, so the SNDR is close to that of an ideal 8-bit converter.

## Comparator core layout

![cmp_pair layout](cmp_pair_layout.png)

The comparator pair is 35.3 x 36.8 um. Comparator B is the mirror image of A about the centre
line, where TOPP and TOPN cross, and each comparator sits in its own guard rings with its
strike-sensitive nodes at least 10 um from the other's, so that one ion track can not upset both.
The picture was drawn by `make layout-png` (layout/plot_layout.py) from the GDS of
`layout/cmp_pair.tcl` at revision ee4e3e5.

## Capacitor array layout

![cdac layout](cdac_layout.png)

Each side's array is 71.2 x 75.2 um. Its 255 bit units and the dummy are 2 x 2 um MIM units on a
16 x 16 grid, with every bit's centroid on the array's centre, inside a ring of units that form
the 0.8 pF attenuation capacitor. The bottom plates are strapped on metal 2 under the plates, so
no bottom-plate wire runs beside a top plate on metal 3. The picture was drawn by `make
layout-png` from the GDS of `layout/cdac.tcl` at revision adf7491.

## Front-end layout

![tgate layout](tgate_layout.png) ![dac_driver layout](dac_driver_layout.png) ![top_switch layout](top_switch_layout.png)

The input switch unit is 5.10 x 17.41 um, the driver unit 5.81 x 39.23 um and the top switch
22.45 x 19.17 um, so that a slice of a switch and a driver is about 11 um wide and 40 um tall.
Each n-well that the circuit steers sits in its own VSS guard ring with its steering devices: the
input switch's well (35.7 um2), the driver's (91.2 um2) and the top switch's (228.6 um2), the
last tied by an 8 um PMOS to VDD while the switch is open, with n-taps beside each of its twelve
fingers, so that it recovers from a 100 fC strike within about 1 ns. The top switch's drains on
TOP are shared between finger pairs: 31.7 um2 of PMOS and 2.6 um2 of NMOS drain lie on each top
plate. The pictures were drawn by layout/plot_layout.py from the layouts of the scripts at
revision 98f3b27.

## Real-number model

`model/obelisk_adc_model.sv` has the macro's pins, with vinp, vinn, vref and vdd as `real`
inputs, and contains the controller RTL itself, so a chip-level testbench runs the real frame,
re-decision and wake-up logic. Two more inputs, strike_a and strike_b, invert one comparator's
decision in the cycles in which they are high.

The model reads its parameters from a file of `name value` lines, named by the module parameter
PARAMETERS or by the plusarg `+obelisk_params=FILE`, and its noise seed from SEED or
`+obelisk_seed=N`. It stops with an error on an unknown name or a missing one. The model bench
(`python3 benches/model/bench.py sndr`, run by `signoff run` at every corner) writes the file
`obelisk_model.params` into its run folder. Use the file of the corner you simulate.
The parameter TRACK_STEP_NS (0.1 ns) is the step with which the bottom plates follow the inputs
while they track. Each step is exact for an input held through it, so a testbench whose inputs
settle well before each sample can take longer steps and run faster, as the controller-upset
bench does with whole cycles.

| Parameter | Meaning | From |
|---|---|---|
| weight_p0 .. weight_p7, weight_p8 | top-plate volts per bottom-plate volt of each bit and of the dummy (8), P array | each bottom plate stepped in turn, extracted array |
| weight_n0 .. weight_n8 | the same for the N array | |
| capacitance_p, capacitance_n | top-plate capacitance, for kT/C | charge of a 1 V top-plate step |
| track_v*i*, track_tau_p*i*, track_tau_n*i* | tracking time constant (ns) against input level | 60 mV steps through the input switches and drivers at six levels |
| trip_a, trip_b | top-plate difference at which each comparator flips (V) | search with the top plates floating after a sample (benches/model/trip.sp), on the second of two decisions a cycle apart |
| t0_a, tau_a, v0_a (and _b) | decision delay t0 + tau ln(v0 / overdrive) below v0, from the falling CLK pin (ns, ns, V) | decisions at 100, 10, 2 and 0.5 mV |
| noise_a, noise_b | input-referred noise at the top plates (V rms), an estimate | .noise in the integration phase |
| vcm_ratio, temperature_k | VCM / VDD, and the temperature for kT/C | divider, corner |

A decision that has not resolved by the rising edge leaves the SR latch holding the previous
bit, as in the transistor circuit.

The trip points are searched as the converter meets them: the top plates float after a sample
and share both comparators' kick, and the searched decision follows another one a cycle earlier.
A comparator fresh from a long reset trips up to 0.4 mV (at the pins) away from one that decided
a cycle before, so the model's trip points hold for every decision after the first of a frame.
The first decision of a frame after idle cycles, and the first frame after power-down, trip a
little nearer the fresh value, which the model does not show.

### Agreement with the transistors

The agree bench converts the six conv6 inputs and the two edge stimuli (six inputs each, 0.25 LSB
either side of transitions), each in its own transistor run beside one set of block runs, and then
on the model with the parameters of the same corner,
and the model_edges_outer and model_edges_inner rows count the codes that differ. The comparison
runs the model with its comparator and kT/C noise off, because ngspice's devices make no noise
in a transient run. Moving both trip points by 1 LSB of input gives 5 and 6 differing codes on
the two stimuli (tests/test_model.py).

The conv6_mismatch bench compares the codes of each mismatch sample in the same way. ngspice
hands out mismatch draws in the order that instances are expanded, so trip.sp expands the
converter's blocks in the converter's order, and the bench checks that every value that it
draws appears in the converter's run in the same order before it takes that sample's trip points
and floating-plate steps. The two runs are separate ngspice runs on equal drawn values, not one
run. The sample's delays, tracking, VCM and noise are nominal.

## Controller implementation

The controller (`rtl/sar_controller.sv`) goes through the PDK's standard OpenROAD flow on the
sky130hd cells with `flow/run.sh`, which is the `flow` bench. The flow repairs at ss_n40C_1v60
and ff_n40C_1v95, and the routed block is then timed alone at each of ss_n40C_1v60,
ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 with a 5 % derate. At 1.60 V the cells are slower
at -40 C than at 100 C, so setup is timed at both temperature ends, and hold is timed at both
ends at 1.95 V. DA and DB are constrained to arrive 4 ns after the falling CLK edge, the
decision-time limit, and the DAC word, TRACK and CMP_EN to leave within 3 ns of the rising
edge, so that the drivers settle in the 12 ns left of the high half-cycle.

The kit has no Liberty view above 100 C, so the range from 100 C to 125 C is not timed on the
controller. At 1.60 V the setup slack is 0.546 ns at -40 C and 0.731 ns at 100 C, so it grows
with temperature and the hot end is not the setup corner. At 1.95 V the hold slack is 0.274 ns
at -40 C and 0.294 ns at 100 C. Both trends are read from the two ends of the kit's views, not
from a view at 125 C.

The transistor benches run the controller in d_cosim with its outputs 4 ns after the clock
edge. The flow prints the delay from the clock port to each analog output of the routed block at
ss_n40C_1v60, clock tree and output voters included, and the controller_output_delay row fails
when the benches' delay is shorter than that figure or than the SDC's 3 ns.

The controller is triplicated (see the README's "Hardened controller"). The flow prints the
routed block's register count, which must be three times the 54 bits of one copy, its cell area
and the distance between the two nearest copies of one register bit.

| Figure | Hardened (CI run of 10bdacc) | Plain (revision 8a953d1) |
|---|---|---|
| registers | 162 | 57 |
| cell area | 10768 um2 | 3412 um2 |
| setup slack, ss_n40C_1v60 | 0.546 ns | 0.897 ns |
| hold slack | 0.274 ns (ff_n40C_1v95) | 0.163 ns (ff_n40C_1v95) |
| clock port to the slowest analog output, ss_n40C_1v60 | 3.475 ns | 2.763 ns |
| closest two copies of one register bit | 2.72 um | |

The plain figures come from a flow run of revision 8a953d1, the last plain controller, whose 54
bits became 57 registers because Yosys recoded its two state machines one-hot.
