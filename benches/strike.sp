Obelisk-Twin comparator strike at the MSB decision
.include ../spice/obelisk_adc.spice
.include adc_rig.spice
.include strike_pulse.spice

* constant input, 29.2 mV
* The top plates swing by 0.66 to 0.71 of the input over the corners, so the MSB decision sees
* 19.3 to 20.6 mV.
vcm cm 0 {vdd/2}
vdp inp_src cm 14.6m
vdn cm inn_src 14.6m

* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

* strikes 0.05 ns after the struck comparator's clock rises, into integration
* Frame 1 samples at 1287.5 ns and is left alone. Frames 2 and 3 sample at 1787.5 ns and
* 2287.5 ns, and the clock pin falls for their MSB decision at 1803.125 ns and 2303.125 ns.
* A and B are struck on the drain of the input device gated by TOPP (DIPA, and DINB because B's
* inputs are crossed). That favours DA = 1 and DB = 1 (bit 0) where the input asks for bit 1.
* Each struck net takes its strikes through a 0 V source, so the run records the current that lands.
xstrike_a xadc.xcmp.clka struck_dipa strike_pulse fall=1803.125e-9 delay=0.05
xstrike_b xadc.xcmp.clkb struck_dinb strike_pulse fall=2303.125e-9 delay=0.05
vsense_dipa xadc.xcmp.dipa struck_dipa 0
vsense_dinb xadc.xcmp.dinb struck_dinb 0

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.xcmp.dipb) v(xadc.xcmp.dinb)
+ v(xadc.xcmp.clka) v(xadc.xcmp.clkb) v(xadc.topp) v(xadc.topn) i(vsense_dipa) i(vsense_dinb)
+ v(xstrike_a.timer) v(xstrike_b.timer)
tran 0.5n 2775n 0 0.5n

* plates just before each struck decision, the struck node and its twin 125 ps into the strike,
* and the latch outputs at the end of each struck cycle
let top_diff = v(xadc.topp) - v(xadc.topn)
meas tran a_top_diff find top_diff at=1803.1n
meas tran b_top_diff find top_diff at=2303.1n
let a_top_diff_mv = 1000 * a_top_diff
let b_top_diff_mv = 1000 * b_top_diff
print a_top_diff_mv b_top_diff_mv
meas tran a_strike_start when v(xstrike_a.timer)=0.05 rise=1
meas tran b_strike_start when v(xstrike_b.timer)=0.05 rise=1
let a_probe = a_strike_start + 125p
meas tran a_node_struck_v find v(xadc.xcmp.dipa) at=$&a_probe
meas tran a_node_twin_v find v(xadc.xcmp.dina) at=$&a_probe
meas tran a_da find v(xadc.da) at=1817.5n
meas tran a_db find v(xadc.db) at=1817.5n
let b_probe = b_strike_start + 125p
meas tran b_node_struck_v find v(xadc.xcmp.dinb) at=$&b_probe
meas tran b_node_twin_v find v(xadc.xcmp.dipb) at=$&b_probe
meas tran b_da find v(xadc.da) at=2317.5n
meas tran b_db find v(xadc.db) at=2317.5n

* each comparator clock 5 ns into its struck evaluation, which shows that the names reach the core
meas tran a_clock_v find v(xadc.xcmp.clka) at=1808.1n
meas tran b_clock_v find v(xadc.xcmp.clkb) at=2308.1n

* write the struck nodes, the comparator clocks and the strike currents at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.xcmp.dipb) v(xadc.xcmp.dinb)
+ v(xadc.xcmp.clka) v(xadc.xcmp.clkb) i(vsense_dipa) i(vsense_dinb)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
