Front-end tracking, top-plate peak and open-switch leakage
.include ../spice/obelisk_adc.spice

* set timing and levels
.param period=31.25n
.param cm={vdd/2}
.param low_end={min(0.2, cm-0.6)}
.param high_end={max(1.45, cm+0.6)}
.param level_step={(high_end-low_end)/5}
.param half_step=30m
.param v0={low_end}
.param v1={low_end+level_step}
.param v2={low_end+2*level_step}
.param v3={low_end+3*level_step}
.param v4={low_end+4*level_step}
.param v5={high_end}
.param fs_low={cm-0.6}
.param fs_high={cm+0.6}

* feed the supplies
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vref_src vref_src 0 {vref}
rref vref_src vref 10
vground vss 0 0

* step the inputs full scale between frames, then in small differential steps
vinp inp_src 0 pwl(0 {fs_low} 437.5n {fs_low} 439.5n {fs_high} 937.5n {fs_high} 939.5n {fs_low}
+ 1200n {v0-half_step} 1230n {v0-half_step} 1230.2n {v0+half_step}
+ 1250n {v0+half_step} 1251n {v1-half_step} 1280n {v1-half_step} 1280.2n {v1+half_step}
+ 1300n {v1+half_step} 1301n {v2-half_step} 1330n {v2-half_step} 1330.2n {v2+half_step}
+ 1350n {v2+half_step} 1351n {v3-half_step} 1380n {v3-half_step} 1380.2n {v3+half_step}
+ 1400n {v3+half_step} 1401n {v4-half_step} 1430n {v4-half_step} 1430.2n {v4+half_step}
+ 1450n {v4+half_step} 1451n {v5-half_step} 1480n {v5-half_step} 1480.2n {v5+half_step})
vinn inn_src 0 pwl(0 {2*cm-fs_low} 437.5n {2*cm-fs_low} 439.5n {2*cm-fs_high} 937.5n {2*cm-fs_high} 939.5n {2*cm-fs_low}
+ 1200n {2*cm-v0+half_step} 1230n {2*cm-v0+half_step} 1230.2n {2*cm-v0-half_step}
+ 1250n {2*cm-v0-half_step} 1251n {2*cm-v1+half_step} 1280n {2*cm-v1+half_step} 1280.2n {2*cm-v1-half_step}
+ 1300n {2*cm-v1-half_step} 1301n {2*cm-v2+half_step} 1330n {2*cm-v2+half_step} 1330.2n {2*cm-v2-half_step}
+ 1350n {2*cm-v2-half_step} 1351n {2*cm-v3+half_step} 1380n {2*cm-v3+half_step} 1380.2n {2*cm-v3-half_step}
+ 1400n {2*cm-v3-half_step} 1401n {2*cm-v4+half_step} 1430n {2*cm-v4+half_step} 1430.2n {2*cm-v4-half_step}
+ 1450n {2*cm-v4-half_step} 1451n {2*cm-v5+half_step} 1480n {2*cm-v5+half_step} 1480.2n {2*cm-v5-half_step})
rinp inp_src inp 200
rinn inn_src inn 200

* drive the clock and power-down pins
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 150n {vdd} 150.2n 0)
rpd pd_src pd 50

* drive the controller outputs, 0.5 ns after the rising edge
* Frames start at cycles 5, 21 and 37, and the last track lasts to the end for the staircase.
vtrack track_src 0 pwl(0 0 156.75n 0 156.85n {vdd} 219.25n {vdd} 219.35n 0
+ 656.75n 0 656.85n {vdd} 719.25n {vdd} 719.35n 0 1156.75n 0 1156.85n {vdd})
rtrack track_src track 50
vcmp_en cmp_en_src 0 pwl(0 0 219.25n 0 219.35n {vdd} 656.75n {vdd} 656.85n 0
+ 719.25n 0 719.35n {vdd} 1156.75n {vdd} 1156.85n 0)
rcmp_en cmp_en_src cmp_en 50

* set the DAC word to code 0, then 255 for the second frame
vdacp dacp_src 0 pwl(0 {vdd} 688n {vdd} 688.1n 0)
rdacp dacp_src dacp 50
vdacn dacn_src 0 pwl(0 0 688n 0 688.1n {vdd})
rdacn dacn_src dacn 50

* generate the clocks and load them
xclock vdd vss clk pd track cmp_en clk_int clkc top_en top_enb in_en in_enb drv_en drv_enb pdb clock_gen
* Bridge input and the comparator pair's two clock buffers (estimates).
cclk_int clk_int vss 5f
cclkc clkc vss 20f

* divide VDD for VCM
xdivider vdd vss pdb vcm cm_divider

* build both sides as in the converter
* The N side carries the opposite charge into VCM, as it does in the converter.
xp inp topp dacp dacp dacp dacp dacp dacp dacp dacp vdd vdd vref vss vcm
+ top_en top_enb in_en in_enb drv_en drv_enb obelisk_side
xn inn topn dacn dacn dacn dacn dacn dacn dacn dacn vss vdd vref vss vcm
+ top_en top_enb in_en in_enb drv_en drv_enb obelisk_side

* hold switches open at both input ends, plate at VSS and at VREF
* Each fixture is one unit held open, its plate held by a source that reads the current.
vleak_low leak_low_src 0 {low_end}
rleak_low leak_low_src leak_low 200
vleak_high leak_high_src 0 {high_end}
rleak_high leak_high_src leak_high 200
xleak1 leak_low plate1 vss vdd vdd vss tgate
xleak2 leak_low plate2 vss vdd vdd vss tgate
xleak3 leak_high plate3 vss vdd vdd vss tgate
xleak4 leak_high plate4 vss vdd vdd vss tgate
vplate1 plate1 0 0
vplate2 plate2 0 {vref}
vplate3 plate3 0 0
vplate4 plate4 0 {vref}

* start VCM and the top plates settled, as after wake-up
.ic v(vcm)={0.625*vdd} v(topp)={0.625*vdd} v(topn)={0.625*vdd}

.tran 0.1n 1500n 0 0.25n
.save v(track) v(drv_en) v(drv_enb) v(top_en) v(top_enb) v(in_en) v(in_enb)
+ v(topp) v(topn) v(xp.b7) v(xn.b7) i(vplate1) i(vplate2) i(vplate3) i(vplate4)

* time the phases at the second track start and sample
.meas tran drv_off trig v(track) val={vdd/2} rise=1 td=650n targ v(drv_en) val={vdd/2} fall=1 td=650n
.meas tran top_close trig v(track) val={vdd/2} rise=1 td=650n targ v(top_en) val={vdd/2} rise=1 td=650n
.meas tran in_close trig v(track) val={vdd/2} rise=1 td=650n targ v(in_en) val={vdd/2} rise=1 td=650n
.meas tran top_open trig v(track) val={vdd/2} fall=1 td=700n targ v(top_enb) val={vdd/2} rise=1 td=700n
.meas tran in_open trig v(track) val={vdd/2} fall=1 td=700n targ v(in_en) val={vdd/2} fall=1 td=700n
.meas tran drv_on trig v(track) val={vdd/2} fall=1 td=700n targ v(drv_enb) val={vdd/2} fall=1 td=700n
.meas tran phase_drv_off_ns param='drv_off*1e9'
.meas tran phase_top_close_ns param='top_close*1e9'
.meas tran phase_in_close_ns param='in_close*1e9'
.meas tran phase_top_open_ns param='top_open*1e9'
.meas tran phase_in_open_ns param='in_open*1e9'
.meas tran phase_drv_on_ns param='drv_on*1e9'

* find the top-plate peaks after each full-scale step
.meas tran peak_p max v(topp) from=656n to=688n
.meas tran peak_n max v(topn) from=1156n to=1188n
.meas tran top_peak_over_v param='max(peak_p,peak_n)-vdd'

* take each tracking tau as its 10 to 90 % time over ln 9
.meas tran rise_p0 trig v(xp.b7) val={v0-0.8*half_step} rise=1 td=1230n targ v(xp.b7) val={v0+0.8*half_step} rise=1 td=1230n
.meas tran rise_p1 trig v(xp.b7) val={v1-0.8*half_step} rise=1 td=1280n targ v(xp.b7) val={v1+0.8*half_step} rise=1 td=1280n
.meas tran rise_p2 trig v(xp.b7) val={v2-0.8*half_step} rise=1 td=1330n targ v(xp.b7) val={v2+0.8*half_step} rise=1 td=1330n
.meas tran rise_p3 trig v(xp.b7) val={v3-0.8*half_step} rise=1 td=1380n targ v(xp.b7) val={v3+0.8*half_step} rise=1 td=1380n
.meas tran rise_p4 trig v(xp.b7) val={v4-0.8*half_step} rise=1 td=1430n targ v(xp.b7) val={v4+0.8*half_step} rise=1 td=1430n
.meas tran rise_p5 trig v(xp.b7) val={v5-0.8*half_step} rise=1 td=1480n targ v(xp.b7) val={v5+0.8*half_step} rise=1 td=1480n
.meas tran fall_n0 trig v(xn.b7) val={2*cm-v0+0.8*half_step} fall=1 td=1230n targ v(xn.b7) val={2*cm-v0-0.8*half_step} fall=1 td=1230n
.meas tran fall_n1 trig v(xn.b7) val={2*cm-v1+0.8*half_step} fall=1 td=1280n targ v(xn.b7) val={2*cm-v1-0.8*half_step} fall=1 td=1280n
.meas tran fall_n2 trig v(xn.b7) val={2*cm-v2+0.8*half_step} fall=1 td=1330n targ v(xn.b7) val={2*cm-v2-0.8*half_step} fall=1 td=1330n
.meas tran fall_n3 trig v(xn.b7) val={2*cm-v3+0.8*half_step} fall=1 td=1380n targ v(xn.b7) val={2*cm-v3-0.8*half_step} fall=1 td=1380n
.meas tran fall_n4 trig v(xn.b7) val={2*cm-v4+0.8*half_step} fall=1 td=1430n targ v(xn.b7) val={2*cm-v4-0.8*half_step} fall=1 td=1430n
.meas tran fall_n5 trig v(xn.b7) val={2*cm-v5+0.8*half_step} fall=1 td=1480n targ v(xn.b7) val={2*cm-v5-0.8*half_step} fall=1 td=1480n
.meas tran tau_max_ns param='1e9/log(9)*max(max(max(rise_p0,rise_p1),max(rise_p2,rise_p3)),max(max(rise_p4,rise_p5),max(max(fall_n0,fall_n1),max(max(fall_n2,fall_n3),max(fall_n4,fall_n5)))))'
.meas tran tau_min_ns param='1e9/log(9)*min(min(min(rise_p0,rise_p1),min(rise_p2,rise_p3)),min(min(rise_p4,rise_p5),min(min(fall_n0,fall_n1),min(min(fall_n2,fall_n3),min(fall_n4,fall_n5)))))'
.meas tran tau_spread_ns param='tau_max_ns-tau_min_ns'

* scale the open-switch current to the 20 units of a side
.meas tran leak1 avg i(vplate1) from=1300n to=1500n
.meas tran leak2 avg i(vplate2) from=1300n to=1500n
.meas tran leak3 avg i(vplate3) from=1300n to=1500n
.meas tran leak4 avg i(vplate4) from=1300n to=1500n
.meas tran off_leak_ua param='20e6*max(max(abs(leak1),abs(leak2)),max(abs(leak3),abs(leak4)))'

.end
