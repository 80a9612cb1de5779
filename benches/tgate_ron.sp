Input switch unit on-resistance over the input range

* set the input range as the track bench does
.param cm={vdd/2}
.param low_end={min(0.2, cm-0.6)}
.param high_end={max(1.45, cm+0.6)}
.param probe=1m

* close the switch as while tracking
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* hold A and B at the level, 1 mV apart
vlevel level 0 {low_end}
va a level {probe/2}
vb level b {probe/2}

xdut a b en enb vdd 0 tgate

* take the resistance in kOhm from the current through B
bron ron 0 v={probe/abs(i(vb))/1k}

.dc vlevel {low_end} {high_end} 5m
.save v(ron)

.meas dc ron_max_kohm max v(ron)
.meas dc ron_min_kohm min v(ron)
.meas dc spread_kohm param='ron_max_kohm-ron_min_kohm'

.end
