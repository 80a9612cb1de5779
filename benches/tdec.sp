* Comparator pair decision time at 1 mV overdrive

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* conversion common mode of the top plates
vcm cm 0 {0.625*vdd + (vref/2 - vdd/2)*0.7}

* differential input, -20, +1, +20 and -1 mV
* Each step lands 2.7 ns after CLKC falls, so the top plates settle for 12.7 ns (26 time constants) before the next evaluation.
vinp inp_source cm pwl(0 -10m 21.4n -10m 21.6n 0.5m 52.65n 0.5m 52.85n 10m 83.9n 10m 84.1n -0.5m)
vinn inn_source cm pwl(0 10m 21.4n 10m 21.6n -0.5m 52.65n -0.5m 52.85n -10m 83.9n -10m 84.1n 0.5m)
rinp inp_source topp 200
rinn inn_source topn 200

* array loads with quiet bottom plates
vbottom bottom_source 0 {vref/2}
rbottom bottom_source bottom 10
xcdacp topp bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
xcdacn topn bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac

* comparator clock, high while the bit clock is low
vclock clock_source 0 pulse(0 {vdd} 3n 0.2n 0.2n 15.425n 31.25n)
rclock clock_source clkc 50

xdut vdd 0 clkc topp topn da db cmp_pair

.option noinit
.save v(clkc) v(da) v(db)
.tran 0.2n 113n

* clock edges of the timed cycles
.meas tran clock1 when v(clkc)={vdd/2} rise=1 from=33n to=35n
.meas tran clock3 when v(clkc)={vdd/2} rise=1 from=95.5n to=97.5n

* output edges inside the evaluation window
* A window that ends before the next cycle makes a missing edge a failed measure, never a late one.
.meas tran edge_a1 when v(da)={vdd/2} rise=1 from=33n to=49n
.meas tran edge_b1 when v(db)={vdd/2} rise=1 from=33n to=49n
.meas tran edge_a3 when v(da)={vdd/2} fall=1 from=95.5n to=111.5n
.meas tran edge_b3 when v(db)={vdd/2} fall=1 from=95.5n to=111.5n

* decision times in ns
.meas tran tdec_a_rise_ns param='(edge_a1 - clock1)*1e9'
.meas tran tdec_b_rise_ns param='(edge_b1 - clock1)*1e9'
.meas tran tdec_a_fall_ns param='(edge_a3 - clock3)*1e9'
.meas tran tdec_b_fall_ns param='(edge_b3 - clock3)*1e9'
.meas tran worst_ns param='max(max(tdec_a_rise_ns, tdec_b_rise_ns), max(tdec_a_fall_ns, tdec_b_fall_ns))'

.end
