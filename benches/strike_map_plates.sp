Obelisk-Twin strike map: top plates and the top switches' wells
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
* frame 2: TOPP drawn, 0.05 ns after CLKC rises for the MSB decision
xstrike_f2 xadc.clkc xadc.topp sense_f2 strike_map_pulse lag=0.05e-9 active=1 sign=1 from=1788.5e-9 to=1821.75e-9
vsense_f2 sense_f2 0 0
* frame 3: TOPP pushed, 10 ns after the top switches open, about 1 ns before the MSB decision
xstrike_f3 xadc.top_enb xadc.topp sense_f3 strike_map_pulse lag=10e-9 active=1 sign=-1 from=2289.5e-9 to=2321.75e-9
vsense_f3 sense_f3 0 0
* frame 4: TOPN drawn, 10 ns after the top switches open
xstrike_f4 xadc.top_enb xadc.topn sense_f4 strike_map_pulse lag=10e-9 active=1 sign=1 from=2789.5e-9 to=2821.75e-9
vsense_f4 sense_f4 0 0
* frame 5: TOPN pushed, 0.05 ns after CLKC rises for the MSB decision
xstrike_f5 xadc.clkc xadc.topn sense_f5 strike_map_pulse lag=0.05e-9 active=1 sign=-1 from=3288.5e-9 to=3321.75e-9
vsense_f5 sense_f5 0 0
* frame 6: the P side's top-switch well drawn, 0.05 ns after CLKC rises for bit 0
* The well pulls TOPP down, which favours bit 1, and bit 0 is decided as 0 at -0.5 LSB.
xstrike_f6 xadc.clkc xadc.xp.xtop.well sense_f6 strike_map_pulse lag=0.05e-9 active=1 sign=1 from=4007.25e-9 to=4040.5e-9
vsense_f6 sense_f6 0 0
* frame 7: the N side's top-switch well drawn, 0.05 ns after CLKC rises for bit 1
* The well pulls TOPN down, which favours bit 0, and bit 1 is decided as 1 at +0.5 LSB.
xstrike_f7 xadc.clkc xadc.xn.xtop.well sense_f7 strike_map_pulse lag=0.05e-9 active=1 sign=1 from=4476e-9 to=4509.25e-9
vsense_f7 sense_f7 0 0

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(clk) v(xadc.clk_int) v(xadc.clkc) v(xadc.top_en) v(xadc.top_enb) v(xadc.topp) v(xadc.topn)
+ v(xadc.xp.xtop.well) v(xadc.xn.xtop.well)
+ i(vsense_f2) i(vsense_f3) i(vsense_f4) i(vsense_f5) i(vsense_f6) i(vsense_f7)
tran 0.5n 4770n 0 0.5n

* write the clocks, the struck nets and the strike currents at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(clk) v(xadc.clk_int) v(xadc.clkc) v(xadc.top_en) v(xadc.top_enb) v(xadc.topp) v(xadc.topn)
+ v(xadc.xp.xtop.well) v(xadc.xn.xtop.well)
+ i(vsense_f2) i(vsense_f3) i(vsense_f4) i(vsense_f5) i(vsense_f6) i(vsense_f7)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
