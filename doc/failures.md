# Design failures

Each failure met while the design was built, with its cause and the fix.

## Controller

**Verilator rejected the first RTL.** Lint reported MULTIDRIVEN and ALWCOMBORDER, because the
per-frame reset values were written over the decision logic's outputs in a second combinational
block. The frame registers now have their own synchronous load at the start of a frame.

**Icarus did not elaborate a ternary on an enum.** It was replaced by a plain if/else.

**vlnggen ignored the .sv sources and returned 0 on failure.** The build links the wrapper in
as a .v file and checks afterwards that the library exists.

**An unquoted d_cosim path was lowered in case and parsed as an expression.** The path in the
top level is quoted.

**The kept copies escaped SYNTH_KEEP_MODULES.** The hardened controller's copies must keep their
hierarchy through synthesis, or Yosys merges three equal registers into one. The slang frontend
names each instance's module apart (`sar_controller_copy$sar_controller.copies[0].copy`), so the
flow's module list found no `sar_controller_copy` to keep. The copy module now carries the
`keep_hierarchy` attribute in the RTL, and the flow counts 162 registers.

**Icarus rejected the first hardened RTL.** It has no named assignment pattern for a packed
struct, so the reset values are assigned field by field. It also warned on every field select
of the struct in an always_comb block, so the next-state logic is a function.

**The model testbench read controller registers that no longer exist.** model_tb took the frame
state and cycle from `dut.controller.state` and `dut.controller.cycle`, which are now fields of
three copies. The model bench failed to compile at every corner. model_tb reads them from the
controller's vote.

**The benches' controller delay left 25 ps of margin.** With the voters after the output
registers and a tree for 162 flip-flops, the routed controller's worst delay from the clock port
to an analog output at ss_n40C_1v60 rose from 2.763 ns to 3.475 ns (DAC7), against 3.5 ns in the
benches. The benches now run the controller's outputs 4 ns after the edge, and edges_inner and
edges_outer at ss_cold still give no wrong or differing code with it.

**The first upset bench looked at the pins 1 ns after each edge only.** A double flip of VALID
5 ns after the edge that raises it cut the pulse short and went unseen. The bench now looks
1 ns after each edge and again 12 ns after it, after the flip.

## Comparator pair

**Wrong decisions at 1 mV overdrive, from latch loading.** The first tdec runs missed the +1 mV
decision after a -20 mV one. The NAND gates of the SR latch loaded the two StrongARM outputs
differently depending on the state that the latch held, so the comparator favoured its last
decision. The StrongARM output was moved to the bottom of the NAND stack, and two inverters now
sit between each StrongARM output and its latch. The memory fell from about 1 mV to under
0.05 mV, and the offset sigma from 3.23 mV to 2.65 mV.

**Offset difference at the budget.** With 4/0.15 um latch NMOS and 2/0.15 um latch PMOS the
difference was 4.25 mV sigma against the 4.3 mV budget, with the short latch devices' threshold
mismatch as the largest share after the input pair. Latch NMOS of 8/0.3 um brought it to 3.23 mV.

**Latch devices at L = 0.5 um were too slow.** They gave 4.0 mV of offset and 4.85 ns of decision
time at ss_cold, over the 4 ns limit, so the latch stays at L = 0.3 um.

**Systematic offset in the first drawn core.** Without mismatch, the first extracted layout
tripped comparator A at +1.6 mV and B at -1.6 mV (offset bench at tt), against 0.03 mV on the
schematic. Because B mirrors A with crossed inputs, the difference doubled to 3.2 mV. Removing
groups of extracted capacitors from the netlist traced most of it to the clock: a clock column
ran beside DIP only, the clock input track passed OUTP only, and the logic beside the two latch
outputs differed. The clock column now sits on the comparator's axis, the logic is laid out as
mirror images for the OUTP and OUTN paths, and the tracks around the latch have a fixed,
mirror-symmetric order. The difference is now 0.06 mV at tt, 0.06 mV at ss_cold and 0.13 mV at
ff_hot.

**Decision time up from 1.2 ns to 2.1 ns on the extracted core.** At ss_cold the extracted core
decides in 2.13 ns, and the same netlist with its wiring capacitors removed in 1.20 ns. About
0.5 ns of the increase comes from the wiring of the minimum-size clock buffer, output buffers and
SR latch, and the rest from the wiring of the StrongARM nodes and the clock. Placing both clock
buffer stages side by side at one end cut the wire between them from 7.9 fF to 4.6 fF, but the
longer clock track made the decision slower (2.28 ns) and left 0.9 mV of systematic offset, so
that placement was not kept. The row holds 4 ns.

## Sampling front end

**Input switch n-well forward biased.** With the PMOS n-well tied to the signal side, an open
switch whose bottom plate a driver takes to VREF or VSS forward biases the drain junction by up to
1.2 V and draws 56 uA to 8 mA per unit. The well now follows the input only while the switch is
closed and is pulled to VDD when it opens, which leaves under 1 nA per unit.

**Tracking time-constant spread near its limit.** The first input switch (1.25/0.5 um NMOS,
3.75/0.35 um PMOS) gave a spread of 0.534 ns at ss_cold against 0.7 ns, from the conductance dip
near mid-supply. The switch was widened to 1.6/4.8 um (0.408 ns), and the top switch from 144 to
192 um so that it stays above all the bit switches of a side.

**Driver n-well forward biased while tracking.** With its well on VREF, the LVT pull-up's drain
follows the tracked input up to 1.59 V at 1.98 V and drew 34 nA per unit at ff_hot. The well is
now switched to ENB (VDD) while the driver is off.

**Input switches opened too late.** A delay chain of 1 um inverters opened the input switches 1.5
to 2.3 ns after the top switches. Inverters of 0.5 um give 0.6 to 1.1 ns.

**Track bench under-reported the top-plate peak.** The first bench started VCM and the top plates
at 0 V with `uic` and left only three cycles between frames, so VCM had sagged when the peak was
taken. It now sets `.ic` on VCM and both top plates and runs whole 16-cycle frames.

**Time step too small at a clock breakpoint.** With a 0.05 ns maximum step, ss_cold stopped with
"timestep too small" exactly on a CLK breakpoint. The track bench runs with a 0.25 ns maximum step,
which agrees within 1 % with 0.1 ns.

## Conversion

**Codes spread away from mid-scale by up to 2 LSB.** The first conv6 run at tt gave 8 and 247
where 10 and 245 were due, with the middle codes right. The comparators decided wrongly by up to
15 mV in the last bits, because their kickback, about 50 mV of common mode on the floating top
plates, did not divide alike on the two sides. A bottom plate held at VREF sat behind the LVT
pull-up, about four times the resistance of the NMOS pull-down, so the side with more plates at
VREF moved further during the decision. The pull-up was widened from 2/0.35 um to match the
pull-down. At 8/0.35 um the error turned over (11 and 244 at tt), at 4/0.35 um it was 1 LSB at tt
and ss_cold, and at 6/0.35 um it was 0 LSB at tt, ss_cold and ff_hot (conv6 runs of
`signoff sim`). The DRV_ENB buffer in the clock generator was enlarged for the added gate load.

**Strikes missed at tt.** The first strike bench struck 0.5 ns after the clock pin fell, by which
time a 20 mV decision had already regenerated, so the struck node had no path to the outputs.
A block run with strikes in 0.15 ns steps showed that a strike from 0.3 ns before to 0.2 ns after
the comparator clock rises flips an undisturbed decision at every corner. The strikes now land
0.15 ns after the clock pin falls, as the comparator clock rises.

## Front end at the low supply end

**Top plates above VDD at ff, 1.62 V, 125 C.** With VCM at 0.8 VDD the high top plate reached
1.66 V during a full-scale MSB trial at 1.62 V, and the open top-switch PMOS (gate at VDD) drained
the residue into VCM. VCM is now 0.625 VDD (three of eight equal divider units above it). On
its own this left the plates too close to VDD at ff_low (see below). At 1.0 V the regular-Vt top-switch PMOS
with its n-well on VDD is at threshold at ss, -40 C (Vth 1.0 V in a one-transistor operating
point), so its well now follows VCM while the switch is closed and goes to VDD when it opens
(Vth 0.91 V, 1.76 mS per 100 um at ss_cold). An LVT top switch was tried first in the same
operating point: at ff_low with the plate 0.2 V under VDD a 100 um LVT device leaked 307 nA
against 11 nA for the regular one, so it was dropped.

**LVT input pair tried for the lower common mode.** Before the attenuation capacitor below, the
top plates converted at 0.82 V (1.62 V) to 0.88 V (1.98 V). An nfet_01v8_lvt input pair gave 3.96 mV sigma of offset difference
(offset, 30 samples, tt), against 2.05 mV for the regular-Vt pair at the same common mode, whose
decision time at ss_cold is 1.38 ns (tdec). The input pair stays regular Vt.

**Code-dependent kickback of 0.46 LSB.** The kick bench at tt, with the driver units of the first
circuit, put the decision threshold at words 1 and 255 4.2 mV away from mid-scale. The
comparators pull the top plates' common mode down by 38 mV as the tail turns on. The bottom plates
dip alike at first, but recover through the LVT pull-ups on one side and the NMOS pull-downs on
the other, whose resistances differ by 30 to 70 % and drift apart with temperature (tt 1.38,
ss_hot 1.02, sf 1.73 for their ratio). Hand runs with a series resistor in each driver unit gave
0.153 LSB at 4 kOhm and 0.085 LSB at 8 kOhm, which follows 2.9 LSB times the resistance
difference over the whole path. A 20 pF capacitor on VREF took off only a quarter. Capacitors of
30 fF from each top plate to the comparator's own clock removed the common-mode dip but
overshot by 50 mV, because the clock edge is faster than the kick, and dummy transistors with
their gates on the top plates and their channels on the clock overshot by 29 to 40 mV. The driver
unit now has transistors three times wider, the pull-down matched to the pull-up at tt, and a
9 kOhm res_high_po in series with its output, so the resistor is about 85 % of the path whichever
way the plate is driven. The settling tau stays near 1.5 ns at ss_cold.

**VCM pulled up at 125 C by a well switch.** The first top switch with a steered well had the PMOS
that ties the well to VDD sitting in the steered well itself, so while the switch was closed its
VDD side forward biased into the well at VCM. At 125 C that diode carried about 3 uA a side into
VCM, which rose 0.15 V at ff_hot and 0.22 V at ff_low. The top_switch_leak row caught it (557 nA
and 33 mV of headroom in edges_outer at ff_low). That PMOS now has its own well on VDD.

**Top plates still within 0.08 V of VDD at ff_low.** With VCM at 0.625 VDD the high top plate
still reached 1.54 V at 1.62 V (edges_outer at ff_low, 208 nA through the open top switch). Three
things added up: the array's top swing was 0.89 of the input's, the top switch's channel charge
lifted both plates by about 57 mV when it opened, and the comparators' release at each rising
edge kicks the floating plates up by about 60 mV. A 96 um and a 128 um top switch injected less,
but the tracking tau spread at ss_cold rose to 0.69 ns and 0.60 ns against 0.7 ns. Each top plate
now carries a 0.8 pF MIM capacitor to VSS, which cuts its swing to 0.7 of the input's and its share
of every kick. edges_outer at ff_low then gave 2.8 nA and 0.26 V of headroom, the kick shift at
ff_hot fell from 0.063 to 0.018 LSB, and the common mode at ss_cold rose to 0.87 V. The divider's
units went from 15 to 13 kOhm for the added load on VCM.

**Kick search stopped on an unresolved latch.** On the extracted core at ss_cold a probe a few uV
from a trip point left an SR latch between levels at the read, and the search gave up. A latch
still between levels at the read lies on its trip point, so that probe now closes the bracket.

**Two strikes of strike8 undone by the precharge on the drawn core.** At ss_cold the extracted
core's clock buffers raise the comparator clock 0.62 ns after the clock pin is halfway down, 0.3 ns
later than the schematic. Strikes 0.15 ns after that point landed while the precharge devices were
still on, and two of B's strikes at bits of large overdrive (cycles 3 and 11 of one frame) left DA
and DB equal. strike8 now strikes 0.3 ns after that point. The strike bench, whose decisions have
only 20 mV of overdrive, caught both of its strikes at tt and ss_cold with the earlier timing. Both
timings still struck from the clock pin and so landed in precharge at one corner or another.
Every strike is now triggered by the struck comparator's own clock (see Strike timing).

**Open input switch leaking 1.8 uA at ff_low.** The first CI run with the ff_low corner failed
track_off_leak at 1.83 uA against 1 uA. With VDD at 1.62 V the open LVT PMOS of an input switch
has its gate only 0.17 V above a 1.45 V input, and a 4.8/0.35 um device leaked 91 nA into a
grounded plate at ff and 125 C (one-transistor operating point). The PMOS is now 12/0.5 um, which
conducts as 6/0.35 um would at ss_cold and leaks about 18 nA there. track at ff_low then gave
0.20 uA with a 9.6/0.5 um device, and the tracking spread at ss_cold 0.55 ns with the 12/0.5 um
one (0.59 ns at 9.6/0.5 um). The IN_ENB buffer was doubled for the larger gates.

**Kick shift of 0.093 LSB after the input switch grew.** The next CI run met every row, but the
kick shift rose from 0.023 to 0.093 LSB at ff_low and 0.08 LSB at ff_hot. While the comparators
kick, the bottom plates follow their top plate through the array and are held only by their own
capacitance, and the larger PMOS drain of the input switch put more junction capacitance on them,
which differs between a plate at VSS and one at VREF. Its impedance at the ends of the range also
no longer matched the 1.6 um NMOS, which doubled the input-dependent charge that the top switch
leaves when it opens (0.43 mV on the top plates at word 1 against 0.19 mV, a one-run probe at
ff_low). A 4.8/0.5 um or 6/0.5 um PMOS with a 2.4 um NMOS cut the shift to 0.017 and 0.003 LSB
but gave a tracking spread of 0.99 and 0.81 ns at ss_cold. The NMOS is now 3.2/0.5 um beside the
12/0.5 um PMOS: kick shift 0.023 LSB at ff_low and ff_hot, tracking spread 0.46 ns at ss_cold
(kick and track, run on a copy of the tree with this change).

## Power-down current

**25.5 uA in power-down at ff_hot against the 5 uA stretch limit.** The LVT PMOS that ties each
input switch's n-well to the input leaked 0.42 uA from VDD into the input with VDD across it,
40 units in all, whenever the switch was open. It is now a regular-Vt device of L = 0.5 um, which
brought the figure to 8.6 uA (pdn at ff_hot) and the conversion power at ff_hot from 130 uW to
101 uW. What remains is mainly the off PMOS of the clock generator's wide buffers (about 5 uA) and
of the comparators' clock buffers (1.2 uA). This is the first of the recorded attempts on the row.

**8.6 uA after the first attempt, from short PMOS.** At ff, 1.98 V and 125 C an off pfet_01v8 of
L = 0.15 um leaks about 0.2 uA per um with VDD across it, a thousand times more than the NMOS. In
power-down every stage of the clock generator whose output rests low has its PMOS off, 32 um in
all, and together they drew 5.8 uA (1.8 uA in the IN_EN buffer alone). Those PMOS are now 0.25 um
long, where the leakage is about 35 pA per um, and twice as wide to keep their pull-up. The gates
in front of them were widened for the larger gate area. The pdn bench at ff_hot now gives 2.87 uA
(run /tmp/pdn/pdn_attempt2), which meets the limit. The track bench at ss_cold keeps every phase in
order, and the input switches close 0.49 ns later than before, 2.72 ns after TRACK rises (run
/tmp/pdn/track_attempt2). This is the second recorded attempt on the row. The controller's line
drivers, added after it with 0.25 um PMOS for the same reason, leave the figure at 2.87 uA (run
/tmp/pdn/pdn_lines). The remaining 2.9 uA is in the comparator pair, whose clock buffers, output
buffers and SR latches leave 0.15 um PMOS off in power-down.

## Model bench

**The first delay decision came from the operating point.** The bench's clock started low, so
comparator A evaluated from the DC solution at time zero and held DA high through a -100 mV
input. The next decision, which had to rise, then did not move and the run failed. The clock now
starts high, so the first evaluation begins from reset.

**Decisions at 0.1 mV fell on the wrong side.** The trip points come from a search that ends at
62.5 uV, so 0.1 mV either side of one is not a reliable overdrive. The delay curve now uses 100,
10, 2 and 0.5 mV, and each overdrive's decisions above and below the trip point are averaged, so
that an error in the trip point cancels to first order.

**With mismatch, the trip points did not fit the comparator of the delay run.** A mismatch sample
draws its values in the order that the devices are read, and the delay deck held more instances
ahead of the comparator than the offset deck, so the same seed gave different comparators and a
0.5 mV decision fell on the wrong side. The comparator and its two array loads now come first in
every deck of the bench, in the order of the offset bench.

**The transistor run of the agree bench had no controller.** The bench writes its own decks, and
the `$ROOT` of the d_cosim path sat in an included file that it did not rewrite. ngspice reported
that it could not load the library and still exited with 0, and the run gave no frames. Included
files are now written out in the deck with `$ROOT` filled in, and the bench fails on a library
that does not load.

**VCM was read after the tracking steps had moved it.** The tracking staircase moves both inputs
in the same sense, which couples into VCM through the top switches, and the ratio read at the end
of the run was 0.70 in place of 0.625. It is now read before the first step.

**The first model-moving fault did not fail its row.** An MSB of 127 units in place of 128 took
SNDR from 49.5 dB only to 47.3 dB at tt, against the 46 dB limit. The planted fault is the dummy
unit tied to the B0 line, which gives 43.5 dB.

**A CI run failed on a time limit of the bench's own.** The bench gave up on any ngspice or Icarus
run that took more than 900 s. In the CI run of 7bda110 on this machine, agree's conv6 run at tt
took 782 s (five agree runs of four processes each ran at once). The project's next CI run of the
same code took 2851 s in all against 2555 s, and failed in a sign-off configuration. Only the last
lines of that run's output were kept, so which run failed was not read, but the 900 s limit is the
one that a slower machine reaches first. The bench has no time limit of its own now, so a run ends
only when ngspice or Icarus ends or when signoff's time-out for the run is reached. In the CI run of
e53ecee, on a slower machine, each of agree's fifteen transistor runs took 1129 to 1219 s, so the
old limit would have failed every agree run. signoff starts each bench's runs in the order in which
the bench's rows first come, so the rows of the longest project benches (settling, strike_regen,
conv6_mismatch and kick) now come first among the project's rows, and those runs no longer start
last.

## Controller flow

**An empty route DRC report does not prove a clean route.** The router leaves the report empty
when it finds nothing, and also when it did not run. The flow takes the count from the last
violation count of the route log and requires the report to list the same number.

## Drawn capacitor array

**The first drawing left 18 units floating.** The VSS straps of the bottom row started at their
bus, which lies above the lowest row of vias, so LVS found 18 attenuation units unconnected. Each
strap now runs over every via of its column and on to its bus.

**The weight row was refused before it ran.** The weight bench drives no supply, and signoff
refuses a row whose bench never uses VDD unless it gives a reason. The row now states that the
corners set the MIM's capacitance and the temperature, not the supply.

**A spacing check tripped on rounding.** The layout script's own check of the strap spacing
computed 0.35 - 0.14 - 0.07 as just under 0.14 um and stopped. It now allows 1 nm.

**The dummy-on-LSB fault stopped reaching the benches.** It patched spice/cdac.spice, which the
converter benches no longer simulate once the array is drawn and extracted. The model-moving
fault is now the dummy unit wired to the B1 line in both the layout and the schematic, so that
the extraction still matches its schematic.

## Controller output delay

**The controller's outputs came 0.1 ns after the clock edge in every bench.** The routed
controller delivers its DAC word up to 2.76 ns after the clock port at ss_n40C_1v60, and the SDC
allows 3 ns. The d_cosim output delay is now 3.5 ns, and the flow bench fails when the deck's
delay is below the routed figure or the SDC's budget.

**The strike benches lost their last frame.** With the controller's outputs 3.5 ns after the
edge, each frame's word appears 3.4 ns later, and the last frames of strike and strike_regen
ended exactly on the end of the run, so the decoder counted one frame too few and failed both
runs. Both runs are now 15 ns longer.

## Strike timing

**Strikes started 33 ps after the clock instead of 50 ps.** The first triggered source kept
counting once its timer had passed 1 ps, and within one time step that condition had two
consistent solutions, of which Newton took the latched one. The timer now has no latch, its
trigger is a tanh step 20 mV wide and its capacitor 1 nF, which gives 50.1 ps at every corner.

**Three early regeneration strikes carried 102.9 fC.** A strike that pulled the output pair back
together held the peak detector at the trigger level, so the timer ran at about half speed and
stretched the pulse. The early strike now starts 10 ps after the split reaches 50 mV, and the
decoder fails a strike whose charge is more than 2 % from 100 fC.

## Model agreement

**A mismatch sample's last code differed from the model's by one.** The first floating-plate
search took a single decision after a long reset. In mismatch sample 1 at +1.10 V the conversion
showed comparator A deciding 1 at -2.188 mV, where that search put its trip point at -2.04 mV. A
comparator fresh from a long reset trips up to 0.4 mV (at the pins) away from one that decided a
cycle earlier, whatever the sense of that decision, so the search now takes the second of two
decisions a cycle apart, as every decision after the first of a frame is.

**Model noise against noiseless transistors.** Two more mismatch codes differed where the
residue lay within one noise sigma of a trip point, because the model drew comparator noise of
about 0.25 mV rms while ngspice's transients have none. The agreement runs now switch the model's
comparator and kT/C noise off.

**The weight steps and their reader fell out of step.** The plate steps of trip.sp were moved
to start after the search's two decisions, but the constant that reads them was not, and a
five-sample run failed because a bottom plate seemed not to move. A test now holds the deck and
the reader to the same times.

**One code still differed before the arrays were drawn.** With the second-decision search and the
model's noise off, mismatch sample 1 at +1.10 V still gave 244 on the transistors and 245 on the
model. That input lies 0.015 mV at the pins (0.0016 LSB) from comparator A's trip point, below
the 31 uV bracket of the search and the model's residue error of about 0.03 mV. It was not
mended. With the extracted arrays the converter draws other samples, and all five agree code for
code in the CI run of 808373c.

## DAC settling before the decision

**The residue was still moving when the comparators decided.** With the controller's outputs
4 ns after the edge, the drivers start about 4.5 ns into the cycle and the comparator clock rises
at 15.9 ns. In runs of revision 9684455 at ss_cold, converting +1.1 V, -1.1 V and mid-scale once
as the converter runs and once with the clock held 40 ns longer in every decision cycle, the
top-plate difference at the clock rise was up to 0.074 LSB at the comparator from its held value
(0.094 LSB at ss_hot), in trials after the MSB. Each bottom plate settled with a time constant of
3.1 ns at ss_cold and 3.5 ns at ss_hot, against the 1.5 ns that the driver was sized for. The
extra time is the drawn array: the metal-2 straps under the bottom plates couple each bit to its
neighbours and the substrate (B4 has 28 fF to B6, 22 fF to B7, 16 fF to B3 and 20 fF to VSS and
the substrate), which adds 60 to 100 fF to the 180 fF of unit capacitors on each driver unit. The
drivers' n-wells, VREF and the line drivers settled well before the plates and were not the
cause.

Each driver unit is now two of the first cut's units in parallel: a 4.5 kOhm resistor with
switches twice as wide, so the switches' share of the path, the pull-up to pull-down match and the
kick term are unchanged, and the device count stays the same. The clock generator's driver-enable
buffers and the DAC line drivers were doubled with it. Starting the evaluation later was tried
first on paper and set aside: the routed controller's path from DA to its registers takes 6.2 ns
at ss_n40C_1v60, and with the SDC's 4 ns decision limit only about 4 ns of extra delay fits
before the read edge, which left 0.03 LSB at ss_hot. Adding units was tried with one more unit on
each of B4, B5 and B6, and made the MSB trial worse, because the clock generator's enables and the
line drivers then lagged.

**The held reference moves on its own.** While the comparators reset, their tail nodes float and
the input devices charge them in weak inversion, so the higher top plate creeps up by about
0.3 mV over 40 ns at ff_hot. The creep grows with the residue. In the held runs of `make
settling-record` at revision 98f3b27 the worst trial's plate difference moves by 0.010 LSB at
ff_hot between 25 ns after the edge, when the DAC has settled, and the held clock's rise, of a
settling figure of 0.017 LSB there, on a trial 25 LSB from a transition where it can't move a
decision. The held run therefore holds the clock 30 ns longer, the shortest time that the row
allows and that settles the DAC to e^-10 of its step at the slowest corner. A tail node held
high during reset would remove the creep; it would mean redrawing the comparator core, and was
not done.

## Drawn front end

**Fingers of half the width simulated otherwise.** The first drawn input switch split its 12 um
PMOS into two 6 um fingers, and the first drawn driver split each 36 um PMOS into two 18 um
fingers. With either extraction the converter's tracking spread at ss_cold rose from 0.53 ns to
0.62 to 0.65 ns (limit 0.7 ns), while each cell's own on-resistance moved by about 2 %. A
schematic with two 18 um driver devices in parallel gives the same 0.62 ns, so the cause is the
kit's models, whose parameters depend on each finger's width (the 6 um fingers even fall in
another width bin), and the charge that the switches put into VCM when tracking starts, which
VCM has not recovered from by the staircase. Merging the extracted fingers into one device, or
giving the merged device nf = 2, simulates the 36 um device and not the drawn fingers, so it was
dropped. Both cells now draw each device as one finger of the schematic's width.
