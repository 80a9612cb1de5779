DAC driver unit pull-up and pull-down resistance

* Both units are enabled (EN high, ENB low). One pulls up with IN low and OUT held 50 mV under
* VREF, the other pulls down with IN high and OUT held 50 mV over VSS, so each path is measured
* through its switches and the poly resistor near the end of settling.
.param probe=50m

* feed the rails and enable both units
vref vref 0 {vref}
ven en 0 {vdd}
venb enb 0 0
vin_low in_low 0 0
vin_high in_high 0 {vdd}

* hold OUT 50 mV inside each rail
vout_up out_up 0 {vref-probe}
vout_dn out_dn 0 {probe}

xup vref 0 in_low en enb out_up dac_driver
xdn vref 0 in_high en enb out_dn dac_driver

* take each resistance in kOhm from the current through its OUT source
brup rup 0 v={probe/abs(i(vout_up))/1k}
brdn rdn 0 v={probe/abs(i(vout_dn))/1k}

.control
op

* compare the paths by their difference over the mean
let rup_kohm = v(rup)
let rdn_kohm = v(rdn)
let mismatch_pct = 200 * abs(rup_kohm - rdn_kohm) / (rup_kohm + rdn_kohm)

* show that the steering holds the well at VREF
let well_v = v(xup.well)
print rup_kohm rdn_kohm mismatch_pct well_v
.endc
.end
