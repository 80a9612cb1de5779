Obelisk-Twin conversions beside the inner major transitions
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* differential input, 0.25 LSB either side of transitions
* Frames at +64.25, -64.25, +63.75, -63.75, +32.25 and +31.75 LSB (codes 192, 63, 191, 64, 160, 159),
* around the carries of bits 6 and 5. Each level is applied about a cycle after the previous frame's
* sample, so it has settled by the next tracking phase.
vcm cm 0 {vdd/2}
vdp inp_src cm pwl(0 0.3011719 1328.125n 0.3011719 1329.125n -0.3011719 1828.125n -0.3011719 1829.125n 0.2988281
+ 2328.125n 0.2988281 2329.125n -0.2988281 2828.125n -0.2988281 2829.125n 0.1511719 3328.125n 0.1511719 3329.125n 0.1488281)
vdn cm inn_src pwl(0 0.3011719 1328.125n 0.3011719 1329.125n -0.3011719 1828.125n -0.3011719 1829.125n 0.2988281
+ 2328.125n 0.2988281 2329.125n -0.2988281 2828.125n -0.2988281 2829.125n 0.1511719 3328.125n 0.1511719 3329.125n 0.1488281)
* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.5n 4270n 0 0.5n

set wr_singlescale
set wr_vecnames
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
