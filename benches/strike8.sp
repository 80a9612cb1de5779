Obelisk-Twin strikes at every bit in both comparators
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* constant input, 20 mV
vcm cm 0 {vdd/2}
vdp inp_src cm 10m
vdn cm inn_src 10m

* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

* strikes, 100 fC with 5 ps and 50 ps time constants, drawn to ground
* The input gives code 130 (1000 0010). Frame 1 samples at 1287.5 ns and is left alone. Frame k
* samples at 787.5 + 500 k ns, and its decision cycle c (2 .. 15) evaluates from
* 740.625 + 500 k + 31.25 c ns, when the clock pin is halfway down; each strike lands 0.3 ns
* later. On the drawn core the comparator clock rises 0.62 ns after that point at ss_cold and
* sooner elsewhere, and a strike 0.45 ns ahead of it was undone by the precharge there for two
* bits of large overdrive, so the strikes sit 0.15 ns later than in the strike bench.
* Where the word's bit is 1, the strike lands on the drain of the input device gated by TOPP
* (DIPA, DINB) and favours DA = 1. Where it is 0, it lands on the other drain (DINA, DIPB) and
* favours DA = 0, so every strike pushes the wrong way. A re-decision takes the cycle after a
* strike, so the bits after it move one cycle later.
* frame 2, A at bits 7, 4 and 1 (cycles 2, 6, 10)
is_a7 xadc.xcmp.dipa 0 exp(0 2.2222m 1803.425n 5p 1803.425n 50p)
is_a4 xadc.xcmp.dina 0 exp(0 2.2222m 1928.425n 5p 1928.425n 50p)
is_a1 xadc.xcmp.dipa 0 exp(0 2.2222m 2053.425n 5p 2053.425n 50p)
* frame 3, A at bits 6, 3 and 0 (cycles 3, 7, 11)
is_a6 xadc.xcmp.dina 0 exp(0 2.2222m 2334.675n 5p 2334.675n 50p)
is_a3 xadc.xcmp.dina 0 exp(0 2.2222m 2459.675n 5p 2459.675n 50p)
is_a0 xadc.xcmp.dina 0 exp(0 2.2222m 2584.675n 5p 2584.675n 50p)
* frame 4, A at bits 5 and 2 (cycles 4, 8)
is_a5 xadc.xcmp.dina 0 exp(0 2.2222m 2865.925n 5p 2865.925n 50p)
is_a2 xadc.xcmp.dina 0 exp(0 2.2222m 2990.925n 5p 2990.925n 50p)
* frame 5, B at bits 7, 4 and 1 (cycles 2, 6, 10)
is_b7 xadc.xcmp.dinb 0 exp(0 2.2222m 3303.425n 5p 3303.425n 50p)
is_b4 xadc.xcmp.dipb 0 exp(0 2.2222m 3428.425n 5p 3428.425n 50p)
is_b1 xadc.xcmp.dinb 0 exp(0 2.2222m 3553.425n 5p 3553.425n 50p)
* frame 6, B at bits 6, 3 and 0 (cycles 3, 7, 11)
is_b6 xadc.xcmp.dipb 0 exp(0 2.2222m 3834.675n 5p 3834.675n 50p)
is_b3 xadc.xcmp.dipb 0 exp(0 2.2222m 3959.675n 5p 3959.675n 50p)
is_b0 xadc.xcmp.dipb 0 exp(0 2.2222m 4084.675n 5p 4084.675n 50p)
* frame 7, B at bits 5 and 2 (cycles 4, 8)
is_b5 xadc.xcmp.dipb 0 exp(0 2.2222m 4365.925n 5p 4365.925n 50p)
is_b2 xadc.xcmp.dipb 0 exp(0 2.2222m 4490.925n 5p 4490.925n 50p)

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.xcmp.dipb) v(xadc.xcmp.dinb)
tran 0.5n 4770n 0 0.5n

* write the struck nodes at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.xcmp.dipb) v(xadc.xcmp.dinb)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
