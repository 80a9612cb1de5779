Obelisk-Twin conversions alternating between the ends of the range
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* differential input, -1.1 V and +1.1 V in turn
* Each level is applied about a cycle after the previous frame's sample, so it has settled by the next tracking phase.
vcm cm 0 {vdd/2}
vdp inp_src cm pwl(0 -0.55 1328.125n -0.55 1329.125n 0.55 1828.125n 0.55 1829.125n -0.55 2328.125n -0.55 2329.125n 0.55)
vdn cm inn_src pwl(0 -0.55 1328.125n -0.55 1329.125n 0.55 1828.125n 0.55 1829.125n -0.55 2328.125n -0.55 2329.125n 0.55)
* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.5n 3270n 0 0.5n

set wr_singlescale
set wr_vecnames
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
