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

## Power-down current

**25.5 uA in power-down at ff_hot against the 5 uA stretch limit.** The LVT PMOS that ties each
input switch's n-well to the input leaked 0.42 uA from VDD into the input with VDD across it,
40 units in all, whenever the switch was open. It is now a regular-Vt device of L = 0.5 um, which
brought the figure to 8.6 uA (pdn at ff_hot) and the conversion power at ff_hot from 130 uW to
101 uW. What remains is mainly the off PMOS of the clock generator's wide buffers (about 5 uA) and
of the comparators' clock buffers (1.2 uA). This is the first of the recorded attempts on the row.
