Obelisk-Twin wake-up from power-down with the common mode at VDD
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* constant input, 0.37 V (code 167)
vcm cm 0 {vdd/2}
vdp inp_src cm 0.185
vdn cm inn_src 0.185

* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

* common mode and top plates at VDD at release
.ic v(xadc.vcm)={vdd} v(xadc.topp)={vdd} v(xadc.topn)={vdd}

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xadc.vcm)
tran 0.5n 2300n 0 0.5n

* common mode at the first sample
meas tran vcm_at_sample_v find v(xadc.vcm) at=1287n

set wr_singlescale
set wr_vecnames
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
