Obelisk-Twin strike map: the comparators' clocks and latches
.include ../spice/obelisk_adc.spice
.include adc_rig.spice
.include strike_map_pulse.sp

* constant input, 210.9 mV, the middle of code 150
* It sits half an LSB from both edges of its code, as far from every transition as any input can be,
* so every decision has at least half an LSB of residue and the unstruck word rests on no offset or
* settling error. The MSB transition is 22.5 LSB away, so a shifted plate moves the word by its
* whole shift.
vcm cm 0 {vdd/2}
vdp inp_src cm 105.46875m
vdn cm inn_src 105.46875m

* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

* solve with Sparse 1.3
* With the strike sources' 0 V return sources, KLU took two to three times the Newton iterations,
* ran a deck tenfold slower at ss_cold and once stopped on a time step too small at a latch strike.
.option sparse

* one strike a frame, frame 1 unstruck
* Frame k takes its sample at the rising clock edge at 787.5 + 500 k ns, and cycle c of the frame
* starts 31.25 (c - 2) ns later. Each window opens while its delayed trigger is inactive and closes
* more than 2 ns after the strike.
* frame 2: CLKC drawn, 0.3 ns after it rises for bit 0
xstrike_f2 xadc.clkc xadc.clkc sense_f2 strike_map_pulse lag=0.3e-9 active=1 sign=1 from=2007.25e-9 to=2040.5e-9
vsense_f2 sense_f2 0 0
* frame 3: CLKA drawn, 0.3 ns after it rises for bit 1
xstrike_f3 xadc.xcmp.clka xadc.xcmp.clka sense_f3 strike_map_pulse lag=0.3e-9 active=1 sign=1 from=2476e-9 to=2509.25e-9
vsense_f3 sense_f3 0 0
* frame 4: CLKB drawn, 0.3 ns after it rises for bit 0
xstrike_f4 xadc.xcmp.clkb xadc.xcmp.clkb sense_f4 strike_map_pulse lag=0.3e-9 active=1 sign=1 from=3007.25e-9 to=3040.5e-9
vsense_f4 sense_f4 0 0
* latch nodes 0.2 ns before the rising clock pin edge at which the controller reads them
* The pin's low phase is 15.625 ns at every corner, so each strike is timed from its falling edge.
* A latch node is drawn where it is high: DA and DB when the bit is 0, QBA and QBB when it is 1.
* frame 5: DA, read at the end of cycle 4 (bit 5, 0)
xstrike_f5 clk xadc.da sense_f5 strike_map_pulse lag=15.425e-9 active=0 sign=1 from=3370e-9 to=3384.25e-9
vsense_f5 sense_f5 0 0
* frame 6: DB, read at the end of cycle 6 (bit 3, 0)
xstrike_f6 clk xadc.db sense_f6 strike_map_pulse lag=15.425e-9 active=0 sign=1 from=3932.5e-9 to=3946.75e-9
vsense_f6 sense_f6 0 0
* frame 7: QBA, read at the end of cycle 5 (bit 4, 1)
xstrike_f7 clk xadc.xcmp.qba sense_f7 strike_map_pulse lag=15.425e-9 active=0 sign=1 from=4401.25e-9 to=4415.5e-9
vsense_f7 sense_f7 0 0
* frame 8: QBB, read at the end of cycle 7 (bit 2, 1)
xstrike_f8 clk xadc.xcmp.qbb sense_f8 strike_map_pulse lag=15.425e-9 active=0 sign=1 from=4963.75e-9 to=4978e-9
vsense_f8 sense_f8 0 0

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(clk) v(xadc.clk_int) v(xadc.clkc) v(xadc.top_en) v(xadc.topp) v(xadc.topn)
+ v(xadc.xcmp.clka) v(xadc.xcmp.clkb) v(xadc.xcmp.qba) v(xadc.xcmp.qbb)
+ i(vsense_f2) i(vsense_f3) i(vsense_f4) i(vsense_f5) i(vsense_f6) i(vsense_f7) i(vsense_f8)
tran 0.5n 5270n 0 0.5n

* write the clocks, the struck nets and the strike currents at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(clk) v(xadc.clk_int) v(xadc.clkc) v(xadc.top_en) v(xadc.topp) v(xadc.topn)
+ v(xadc.xcmp.clka) v(xadc.xcmp.clkb) v(xadc.da) v(xadc.db) v(xadc.xcmp.qba) v(xadc.xcmp.qbb)
+ i(vsense_f2) i(vsense_f3) i(vsense_f4) i(vsense_f5) i(vsense_f6) i(vsense_f7) i(vsense_f8)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
