Obelisk-Twin strikes at every bit in both comparators
.include ../spice/obelisk_adc.spice
.include adc_rig.spice
.include strike_pulse.spice

* constant input, 20 mV
vcm cm 0 {vdd/2}
vdp inp_src cm 10m
vdn cm inn_src 10m

* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

* strikes 0.05 ns after the struck comparator's clock rises, into integration
* The input gives code 130 (1000 0010). Frame 1 samples at 1287.5 ns and is left alone. Frame k
* samples at 787.5 + 500 k ns, and the clock pin falls for its decision cycle c (2 .. 15) at
* 740.625 + 500 k + 31.25 c ns, which is FALL below.
* Where the word's bit is 1, the strike lands on the drain of the input device gated by TOPP
* (DIPA, DINB) and favours DA = 1. Where it is 0, it lands on the other drain (DINA, DIPB) and
* favours DA = 0, so every strike pushes the wrong way. A re-decision takes the cycle after a
* strike, so the bits after it move one cycle later.
* frame 2, A at bits 7, 4 and 1 (cycles 2, 6, 10)
xs_a7 xadc.xcmp.clka struck_dipa strike_pulse fall=1803.125e-9 delay=0.05
xs_a4 xadc.xcmp.clka struck_dina strike_pulse fall=1928.125e-9 delay=0.05
xs_a1 xadc.xcmp.clka struck_dipa strike_pulse fall=2053.125e-9 delay=0.05
* frame 3, A at bits 6, 3 and 0 (cycles 3, 7, 11)
xs_a6 xadc.xcmp.clka struck_dina strike_pulse fall=2334.375e-9 delay=0.05
xs_a3 xadc.xcmp.clka struck_dina strike_pulse fall=2459.375e-9 delay=0.05
xs_a0 xadc.xcmp.clka struck_dina strike_pulse fall=2584.375e-9 delay=0.05
* frame 4, A at bits 5 and 2 (cycles 4, 8)
xs_a5 xadc.xcmp.clka struck_dina strike_pulse fall=2865.625e-9 delay=0.05
xs_a2 xadc.xcmp.clka struck_dina strike_pulse fall=2990.625e-9 delay=0.05
* frame 5, B at bits 7, 4 and 1 (cycles 2, 6, 10)
xs_b7 xadc.xcmp.clkb struck_dinb strike_pulse fall=3303.125e-9 delay=0.05
xs_b4 xadc.xcmp.clkb struck_dipb strike_pulse fall=3428.125e-9 delay=0.05
xs_b1 xadc.xcmp.clkb struck_dinb strike_pulse fall=3553.125e-9 delay=0.05
* frame 6, B at bits 6, 3 and 0 (cycles 3, 7, 11)
xs_b6 xadc.xcmp.clkb struck_dipb strike_pulse fall=3834.375e-9 delay=0.05
xs_b3 xadc.xcmp.clkb struck_dipb strike_pulse fall=3959.375e-9 delay=0.05
xs_b0 xadc.xcmp.clkb struck_dipb strike_pulse fall=4084.375e-9 delay=0.05
* frame 7, B at bits 5 and 2 (cycles 4, 8)
xs_b5 xadc.xcmp.clkb struck_dipb strike_pulse fall=4365.625e-9 delay=0.05
xs_b2 xadc.xcmp.clkb struck_dipb strike_pulse fall=4490.625e-9 delay=0.05

* Each struck net takes its strikes through a 0 V source, so the run records the current that lands.
vsense_dipa xadc.xcmp.dipa struck_dipa 0
vsense_dina xadc.xcmp.dina struck_dina 0
vsense_dipb xadc.xcmp.dipb struck_dipb 0
vsense_dinb xadc.xcmp.dinb struck_dinb 0

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.xcmp.dipb) v(xadc.xcmp.dinb)
+ v(xadc.xcmp.clka) v(xadc.xcmp.clkb) i(vsense_dipa) i(vsense_dina) i(vsense_dipb) i(vsense_dinb)
tran 0.5n 4770n 0 0.5n

* each comparator clock in the evaluation of its first strike, which shows that the names reach the core
meas tran a_clock_v find v(xadc.xcmp.clka) at=1808.1n
meas tran b_clock_v find v(xadc.xcmp.clkb) at=3308.1n

* write the struck nodes, the comparator clocks and the strike currents at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.xcmp.dipb) v(xadc.xcmp.dinb)
+ v(xadc.xcmp.clka) v(xadc.xcmp.clkb) i(vsense_dipa) i(vsense_dina) i(vsense_dipb) i(vsense_dinb)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
