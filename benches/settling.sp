Obelisk-Twin DAC settling before each decision
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* differential input, one level a frame
* Frames 1 and 2 convert +1.13 V and -1.13 V (codes 248 and 7, half an LSB from either transition),
* frame 3 half an LSB over mid-scale (code 128). Each level is applied in cycle 3 of the frame before,
* and every time counts in cycles of 31.25 ns + clock_hold, so the held run converts the same frames.
.param cycle = {31.25n + clock_hold}
vcm cm 0 {vdd/2}
vdp inp_src cm pwl(0 0.565 {15.625n + 42 * cycle} 0.565 {16.625n + 42 * cycle} -0.565
+ {15.625n + 58 * cycle} -0.565 {16.625n + 58 * cycle} 0.00234375)
vdn cm inn_src pwl(0 0.565 {15.625n + 42 * cycle} 0.565 {16.625n + 42 * cycle} -0.565
+ {15.625n + 58 * cycle} -0.565 {16.625n + 58 * cycle} 0.00234375)

* start held high, power-down released 3.125 ns after the fourth falling clock edge
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} {149.9n + 5 * clock_hold} {vdd} {150.1n + 5 * clock_hold} 0)

.csparam stop = {6.25n + 88 * cycle + 10n}

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn)
tran 0.5n $&stop 0 0.5n

* write the plates and the comparator clock at every time point
set wr_singlescale
set wr_vecnames
wrdata plates.txt v(clk) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(vdd)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
