Obelisk-Twin strikes into the regeneration nodes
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
* Frame 1 samples at 1287.5 ns and is left alone. Frame k samples at 787.5 + 500 k ns, and its
* MSB is decided from 15.625 ns later, when the clock pin falls. Frames 2 to 5 are struck early,
* 0.15 ns after the pin falls, as the comparator clock rises. Frames 6 to 9 are struck late,
* 0.4 ns after that, half way through regeneration at tt (outputs at 0.77 V and 1.13 V).
* The input asks for bit 1 (DA = DB = 0), so a strike on OUTNA or OUTPB favours the wrong bit
* and one on OUTPA or OUTNB pushes the way that the pair already goes.
is_early_pa xadc.xcmp.outpa 0 exp(0 2.2222m 1803.275n 5p 1803.275n 50p)
is_early_na xadc.xcmp.outna 0 exp(0 2.2222m 2303.275n 5p 2303.275n 50p)
is_early_pb xadc.xcmp.outpb 0 exp(0 2.2222m 2803.275n 5p 2803.275n 50p)
is_early_nb xadc.xcmp.outnb 0 exp(0 2.2222m 3303.275n 5p 3303.275n 50p)
is_late_pa xadc.xcmp.outpa 0 exp(0 2.2222m 3803.675n 5p 3803.675n 50p)
is_late_na xadc.xcmp.outna 0 exp(0 2.2222m 4303.675n 5p 4303.675n 50p)
is_late_pb xadc.xcmp.outpb 0 exp(0 2.2222m 4803.675n 5p 4803.675n 50p)
is_late_nb xadc.xcmp.outnb 0 exp(0 2.2222m 5303.675n 5p 5303.675n 50p)

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.xcmp.outpa) v(xadc.xcmp.outna) v(xadc.xcmp.outpb) v(xadc.xcmp.outnb)
tran 0.5n 5760n 0 0.5n

* write the struck nodes at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xadc.xcmp.outpa) v(xadc.xcmp.outna) v(xadc.xcmp.outpb) v(xadc.xcmp.outnb)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
