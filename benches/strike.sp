Obelisk-Twin comparator strike at the MSB decision
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* constant input, 20 mV
vcm cm 0 {vdd/2}
vdp inp_src cm 10m
vdn cm inn_src 10m

* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

* strikes, 100 fC with 5 ps and 50 ps time constants, drawn to ground
* Frame 1 samples at 1287.5 ns and is left alone. Frames 2 and 3 sample at 1787.5 ns and
* 2287.5 ns, and their MSB is decided in the low half of that cycle, from 1803.125 ns and
* 2303.125 ns. A and B are struck 0.15 ns after the clock pin falls, as the comparator clock
* rises, both on the drain of the input device gated by TOPP (DIPA, and DINB because B's inputs
* are crossed). That favours DA = 1 and DB = 1 (bit 0) where the input asks for bit 1.
istrike_a xadc.xcmp.dipa 0 exp(0 2.2222m 1803.275n 5p 1803.275n 50p)
istrike_b xadc.xcmp.dinb 0 exp(0 2.2222m 2303.275n 5p 2303.275n 50p)

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.xcmp.dipb) v(xadc.xcmp.dinb)
tran 0.5n 2760n 0 0.5n

* struck node, its twin 125 ps into the strike, and the latch outputs in each struck cycle
meas tran a_node_struck_v find v(xadc.xcmp.dipa) at=1803.4n
meas tran a_node_twin_v find v(xadc.xcmp.dina) at=1803.4n
meas tran a_da find v(xadc.da) at=1817.5n
meas tran a_db find v(xadc.db) at=1817.5n
meas tran b_node_struck_v find v(xadc.xcmp.dinb) at=2303.4n
meas tran b_node_twin_v find v(xadc.xcmp.dipb) at=2303.4n
meas tran b_da find v(xadc.da) at=2317.5n
meas tran b_db find v(xadc.db) at=2317.5n

* write the struck nodes at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xadc.xcmp.dipa) v(xadc.xcmp.dina) v(xadc.xcmp.dipb) v(xadc.xcmp.dinb)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
