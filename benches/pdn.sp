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
* A source's branch current is negative where it supplies the macro. In power-down the reference
* can sink current, so the two are added by magnitude, never with their signs.
meas tran ivdd avg vsup#branch from=500n to=1000n
meas tran ivref avg vrefs#branch from=500n to=1000n
let vdd_ua = -ivdd * 1e6
let vref_ua = -ivref * 1e6
let idd_ua = abs(vdd_ua) + abs(vref_ua)
print vdd_ua vref_ua idd_ua
.endc
.end
