Obelisk-Twin waveforms for the datasheet: one clean frame and one with a caught strike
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

* strike comparator A in the MSB decision of frame 2, as in the strike bench
* 100 fC with 5 ps and 50 ps time constants, drawn from DIPA 0.05 ns after CLKA rises.
xstrike_a xadc.xcmp.clka xadc.xcmp.dipa strike_pulse fall=1803.125e-9 delay=0.05

.control
save v(clk) v(pd) v(xadc.clkc) v(xadc.track) v(xadc.cmp_en) v(xadc.topp) v(xadc.topn) v(xadc.da) v(xadc.db)
+ v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.dac7) v(xadc.dac6) v(valid) v(upset)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.5n 2330n 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata waveforms.txt v(clk) v(pd) v(xadc.clkc) v(xadc.track) v(xadc.cmp_en) v(xadc.topp) v(xadc.topn)
+ v(xadc.da) v(xadc.db) v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.dac7) v(xadc.dac6) v(valid) v(upset)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
