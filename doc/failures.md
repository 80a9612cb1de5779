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
