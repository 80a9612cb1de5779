Obelisk-Twin strike map: the front end's wells, a bottom plate, a DAC line and VCM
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
* frame 2: the well of one P-side MSB input switch drawn, 0.05 ns after CLKC rises for bit 0
* The switch's p+ on B7 sits at VREF, so a well pulled below it draws from B7, and TOPP follows down,
* which favours bit 1. Bit 0 is decided as 0 at -0.5 LSB.
xstrike_f2 xadc.clkc xadc.xp.x7.x0.x0.x0.xsw.well sense_f2 strike_map_pulse lag=0.05e-9 active=1 sign=1 from=2007.25e-9 to=2040.5e-9
vsense_f2 sense_f2 0 0
* frame 3: the well of one P-side MSB driver drawn while it holds B7 at VREF, 0.05 ns after CLKC
* rises for bit 0
xstrike_f3 xadc.clkc xadc.xp.x7.x0.x0.x0.xdrv.well sense_f3 strike_map_pulse lag=0.05e-9 active=1 sign=1 from=2507.25e-9 to=2540.5e-9
vsense_f3 sense_f3 0 0
* frame 4: the P side's B7 pushed, 0.05 ns after CLKC rises for bit 1
* A rising B7 lifts TOPP, which favours bit 0, and bit 1 is decided as 1 at +0.5 LSB.
xstrike_f4 xadc.clkc xadc.xp.b7 sense_f4 strike_map_pulse lag=0.05e-9 active=1 sign=-1 from=2976e-9 to=3009.25e-9
vsense_f4 sense_f4 0 0
* frame 5: DAC6 pushed while low, 0.05 ns after CLKC rises for bit 1
* Bit 6 is 0, so DAC6 holds the N side's B6 drivers up at VREF, and a rising line pulls TOPN down.
xstrike_f5 xadc.clkc xadc.dac6 sense_f5 strike_map_pulse lag=0.05e-9 active=1 sign=-1 from=3476e-9 to=3509.25e-9
vsense_f5 sense_f5 0 0
* frame 6: VCM pushed 61.5 ns after tracking starts, about 1 ns before the top switches open
* VCM settles with a time constant near 0.2 us, so this strike comes last.
xstrike_f6 xadc.track xadc.vcm sense_f6 strike_map_pulse lag=61.5e-9 active=1 sign=-1 from=3735e-9 to=3797.5e-9
vsense_f6 sense_f6 0 0

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(clk) v(xadc.clk_int) v(xadc.clkc) v(xadc.top_en) v(xadc.topp) v(xadc.topn)
+ v(xadc.xp.x7.x0.x0.x0.xsw.well) v(xadc.xp.x7.x0.x0.x0.xdrv.well) v(xadc.xp.b7) v(xadc.dac6) v(xadc.vcm)
+ i(vsense_f2) i(vsense_f3) i(vsense_f4) i(vsense_f5) i(vsense_f6)
tran 0.5n 4270n 0 0.5n

* write the clocks, the struck nets and the strike currents at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(clk) v(xadc.clk_int) v(xadc.clkc) v(xadc.top_en) v(xadc.topp) v(xadc.topn) v(xadc.track)
+ v(xadc.xp.x7.x0.x0.x0.xsw.well) v(xadc.xp.x7.x0.x0.x0.xdrv.well) v(xadc.xp.b7) v(xadc.dac6) v(xadc.vcm)
+ i(vsense_f2) i(vsense_f3) i(vsense_f4) i(vsense_f5) i(vsense_f6)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
