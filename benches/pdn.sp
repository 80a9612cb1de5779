Obelisk-Twin power-down current
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* mid-scale input, start low, power-down held high
vcm cm 0 {vdd/2}
vdp inp_src cm 0
vdn cm inn_src 0
vstart start_src 0 0
vpd pd_src 0 {vdd}

.control
save vsup#branch vrefs#branch
tran 1n 1000n 0 1n

* supply and reference current over the last half
meas tran ivdd avg vsup#branch from=500n to=1000n
meas tran ivref avg vrefs#branch from=500n to=1000n
let idd_ua = -(ivdd + ivref) * 1e6
print idd_ua
.endc
.end
