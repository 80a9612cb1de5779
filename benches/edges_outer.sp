Obelisk-Twin conversions beside the end and mid-scale transitions
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* differential input, 0.25 LSB either side of transitions
* Frames at +127.25, -127.25, +126.75, -126.75, +0.25 and -0.25 LSB (codes 255, 0, 254, 1, 128, 127),
* so the first four alternate between the ends of the range. Each level is applied about a cycle
* after the previous frame's sample, so it has settled by the next tracking phase.
vcm cm 0 {vdd/2}
vdp inp_src cm pwl(0 0.5964844 1328.125n 0.5964844 1329.125n -0.5964844 1828.125n -0.5964844 1829.125n 0.5941406
+ 2328.125n 0.5941406 2329.125n -0.5941406 2828.125n -0.5941406 2829.125n 0.001171875 3328.125n 0.001171875 3329.125n -0.001171875)
vdn cm inn_src pwl(0 0.5964844 1328.125n 0.5964844 1329.125n -0.5964844 1828.125n -0.5964844 1829.125n 0.5941406
+ 2328.125n 0.5941406 2329.125n -0.5941406 2828.125n -0.5941406 2829.125n 0.001171875 3328.125n 0.001171875 3329.125n -0.001171875)
* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

.csparam supply = {vdd}

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.topp) v(xadc.topn) v(xadc.top_en) v(xadc.top_enb)
tran 0.5n 4270n 0 0.5n

* top plates and open top switches from the first sample on
* The switch counts as open once its PMOS gate is within 5 % of VDD and its NMOS gate within 5 % of
* VSS. switch_p and switch_n are the current of every device of each top switch out of
* its plate. The model bench saves and sums them from the top_switch subcircuit of the netlist
* that the run simulates, whose fingers are named by the extraction.
let open = (v(xadc.top_enb) gt 0.95 * supply) * (v(xadc.top_en) lt 0.05 * supply) * (time gt 1280n)
let leak_p = open * abs(switch_p)
let leak_n = open * abs(switch_n)
let top_leak_na = 1e9 * max(vecmax(leak_p), vecmax(leak_n))
let top_headroom_v = supply - max(vecmax(open * v(xadc.topp)), vecmax(open * v(xadc.topn)))
print top_leak_na top_headroom_v

set wr_singlescale
set wr_vecnames
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
