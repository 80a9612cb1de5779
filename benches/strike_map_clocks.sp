Obelisk-Twin strike map: the clock generator's phases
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
* frame 2: TOP_EN pushed while low, 0.05 ns after CLKC rises for bit 6
* Bit 6's trial holds the plates furthest from VCM for this input, so an open top switch that
* conducts for a moment loses the most charge then.
xstrike_f2 xadc.clkc xadc.top_en sense_f2 strike_map_pulse lag=0.05e-9 active=1 sign=-1 from=1819.75e-9 to=1853e-9
vsense_f2 sense_f2 0 0
* frame 3: TOP_ENB drawn while high, 0.1 ns after DRV_EN rises, as the drivers take the bottom plates
xstrike_f3 xadc.drv_en xadc.top_enb sense_f3 strike_map_pulse lag=0.1e-9 active=1 sign=1 from=2288.5e-9 to=2302.5e-9
vsense_f3 sense_f3 0 0
* frame 4: IN_EN pushed while low, 0.05 ns after CLKC rises for bit 1
xstrike_f4 xadc.clkc xadc.in_en sense_f4 strike_map_pulse lag=0.05e-9 active=1 sign=-1 from=2976e-9 to=3009.25e-9
vsense_f4 sense_f4 0 0
* frame 5: IN_ENB drawn while high, 0.05 ns after CLKC rises for bit 0
xstrike_f5 xadc.clkc xadc.in_enb sense_f5 strike_map_pulse lag=0.05e-9 active=1 sign=1 from=3507.25e-9 to=3540.5e-9
vsense_f5 sense_f5 0 0
* frame 6: DRV_EN drawn while high, 0.05 ns after CLKC rises for bit 0
xstrike_f6 xadc.clkc xadc.drv_en sense_f6 strike_map_pulse lag=0.05e-9 active=1 sign=1 from=4007.25e-9 to=4040.5e-9
vsense_f6 sense_f6 0 0
* frame 7: DRV_ENB pushed while low, 0.05 ns after CLKC rises for bit 1
xstrike_f7 xadc.clkc xadc.drv_enb sense_f7 strike_map_pulse lag=0.05e-9 active=1 sign=-1 from=4476e-9 to=4509.25e-9
vsense_f7 sense_f7 0 0
* frame 8: CLK_INT pushed while low, 0.05 ns after CLKC rises for bit 4
* A glitch here is a clock edge to the controller and can move every later frame by a cycle, so
* this strike comes last.
xstrike_f8 xadc.clkc xadc.clk_int sense_f8 strike_map_pulse lag=0.05e-9 active=1 sign=-1 from=4882.25e-9 to=4915.5e-9
vsense_f8 sense_f8 0 0

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(clk) v(xadc.clk_int) v(xadc.clkc) v(xadc.top_en) v(xadc.topp) v(xadc.topn)
+ v(xadc.top_enb) v(xadc.in_en) v(xadc.in_enb) v(xadc.drv_en) v(xadc.drv_enb)
+ i(vsense_f2) i(vsense_f3) i(vsense_f4) i(vsense_f5) i(vsense_f6) i(vsense_f7) i(vsense_f8)
tran 0.5n 5270n 0 0.5n

* write the clocks, the struck nets and the strike currents at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(clk) v(xadc.clk_int) v(xadc.clkc) v(xadc.top_en) v(xadc.topp) v(xadc.topn)
+ v(xadc.top_enb) v(xadc.in_en) v(xadc.in_enb) v(xadc.drv_en) v(xadc.drv_enb)
+ i(vsense_f2) i(vsense_f3) i(vsense_f4) i(vsense_f5) i(vsense_f6) i(vsense_f7) i(vsense_f8)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
