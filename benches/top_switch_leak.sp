Top switch open-switch leakage and well-strike recovery

* The switch is open as in a conversion (EN low, ENB high), so its own tie holds the well on VDD.
* leak_na is the magnitude of the current out of a plate held 0.25 V under VDD, where a full-scale
* conversion at the low supply takes the high plate. A second copy, its plate floating on the array's
* 3.3 pF, takes 100 fC drawn from its well (5 and 50 ps time constants) and shows how far and how
* long the well and the plate move.

* feed the supply and the switch's nets
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vcm vcm 0 {0.625*vdd}
ven en 0 0
venb enb 0 {vdd}

* hold one plate 0.25 V under VDD
vplate plate 0 {vdd-0.25}
xleak plate vcm en enb vdd 0 top_switch

* let the other plate float on the array
* 10 MOhm sets the operating point and moves the plate by under 0.1 % of a 10 mV step in 12 ns.
vhold hold 0 {vdd-0.25}
rhold hold top 10meg
ctop top 0 3.3p
xstrike top vcm en enb vdd 0 top_switch

* strike the well 5 ns in
istrike xstrike.well 0 pwl(0 0 5n 0 5.002n 645.5u 5.005n 1193u 5.01n 1519u 5.015n 1536u 5.02n 1449u
+ 5.03n 1214u 5.04n 997.8u 5.05n 817.4u 5.07n 548u 5.1n 300.7u 5.13n 165.1u 5.17n 74.16u
+ 5.22n 27.28u 5.3n 5.508u 5.4n 0.7455u 5.55n 0.03711u 5.6n 0)

.control
save i(vplate) v(top) v(xstrike.well) @istrike[current]
tran 2p 12n

* open-switch current, averaged before the strike
meas tran plate_current avg i(vplate) from=1n to=4.9n
let leak_na = 1e9 * abs(plate_current)

* check that the strike landed on the well
meas tran strike_charge integ @istrike[current] from=4.9n to=6n
let strike_fc = 1e15 * strike_charge

* well and plate before the strike, at their extremes, and 1 ns and 2 ns after it
meas tran well_before find v(xstrike.well) at=4.9n
meas tran top_before find v(top) at=4.9n
meas tran well_low min v(xstrike.well) from=5n to=12n
meas tran top_low min v(top) from=5n to=12n
meas tran well_1ns find v(xstrike.well) at=6n
meas tran well_2ns find v(xstrike.well) at=7n
meas tran top_1ns find v(top) at=6n
meas tran top_2ns find v(top) at=7n
let well_v = well_before
let well_drop_mv = 1e3 * (well_before - well_low)
let well_1ns_mv = 1e3 * abs(well_1ns - well_before)
let well_2ns_mv = 1e3 * abs(well_2ns - well_before)
let top_peak_mv = 1e3 * (top_before - top_low)
let top_1ns_mv = 1e3 * abs(top_1ns - top_before)
let top_2ns_mv = 1e3 * abs(top_2ns - top_before)
print leak_na strike_fc well_v well_drop_mv well_1ns_mv well_2ns_mv top_peak_mv top_1ns_mv top_2ns_mv
.endc
.end
