Obelisk-Twin strikes into the regeneration nodes
.include ../spice/obelisk_adc.spice
.include adc_rig.spice

* constant input, 20 mV
vcm cm 0 {vdd/2}
vdp inp_src cm 10m
vdn cm inn_src 10m

* start held high, power-down released at 150 ns
vstart start_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 149.9n {vdd} 150.1n 0)

* strikes in regeneration, 100 fC with 5 ps and 50 ps time constants, drawn from STRUCK to ground
* Regeneration is taken from the moment the output pair has split by 50 mV, when the latch's own
* feedback has taken over from the input pair, until the lower output passes VDD/2 and the output
* buffer switches. An early strike starts 10 ps after the split reaches 50 mV, a late one as the
* lower output passes 0.6 VDD, four fifths of its way down to VDD/2. A peak detector holds the
* split, or the lower output's fall from VDD, from 1 ns before the clock pin falls at FALL until
* 5 ns after it, and a timer counts 1 V per ns once the held value passes its level. The early
* strike waits 10 ps so that the split is past its level before the strike can pull the pair back
* together, which would leave the timer half started.
.subckt early_pulse outp outn struck fall=0 delay=0.01
bpeak 0 peak i = (time > {fall - 1e-9} && time < {fall + 5e-9})
+ * uramp(abs(v(outp) - v(outn)) - v(peak))
cpeak peak 0 1p
rpeak peak 0 1T
btimer 0 timer i = (time > {fall - 1e-9} && time < {fall + 5e-9})
+ * 0.5 * (1 + tanh((v(peak) - 0.05) / 0.002))
ctimer timer 0 1n
rtimer timer 0 1T
bstrike struck 0 i = {1e-13 / 45e-12} * (exp(-uramp(v(timer) - {delay}) / 0.05)
+ - exp(-uramp(v(timer) - {delay}) / 0.005))
.ends early_pulse

.subckt late_pulse outp outn struck fall=0 delay=0
bpeak 0 peak i = (time > {fall - 1e-9} && time < {fall + 5e-9})
+ * uramp({vdd} - 0.5 * (v(outp) + v(outn) - abs(v(outp) - v(outn))) - v(peak))
cpeak peak 0 1p
rpeak peak 0 1T
btimer 0 timer i = (time > {fall - 1e-9} && time < {fall + 5e-9})
+ * 0.5 * (1 + tanh((v(peak) - {0.4 * vdd}) / 0.01))
ctimer timer 0 1n
rtimer timer 0 1T
bstrike struck 0 i = {1e-13 / 45e-12} * (exp(-uramp(v(timer) - {delay}) / 0.05)
+ - exp(-uramp(v(timer) - {delay}) / 0.005))
.ends late_pulse

* Frame 1 samples at 1287.5 ns and is left alone. Frame k samples at 787.5 + 500 k ns, and the
* clock pin falls for its decision cycle c (2 .. 15) at 740.625 + 500 k + 31.25 c ns, which is
* FALL below. Each struck frame takes one net twice, early at its MSB (cycle 2) and late in cycle 7.
* The input asks for bit 1 at the MSB (DA = DB = 0), so there a strike on OUTNA or OUTPB favours
* the wrong bit and one on OUTPA or OUTNB pushes the way that the pair already goes. Cycle 7
* decides bit 2, or bit 3 after one re-decision, and both are 0, so there the senses swap.
xs_pa_early xadc.xcmp.outpa xadc.xcmp.outna struck_outpa early_pulse fall=1803.125e-9
xs_pa_late xadc.xcmp.outpa xadc.xcmp.outna struck_outpa late_pulse fall=1959.375e-9
xs_na_early xadc.xcmp.outpa xadc.xcmp.outna struck_outna early_pulse fall=2303.125e-9
xs_na_late xadc.xcmp.outpa xadc.xcmp.outna struck_outna late_pulse fall=2459.375e-9
xs_pb_early xadc.xcmp.outpb xadc.xcmp.outnb struck_outpb early_pulse fall=2803.125e-9
xs_pb_late xadc.xcmp.outpb xadc.xcmp.outnb struck_outpb late_pulse fall=2959.375e-9
xs_nb_early xadc.xcmp.outpb xadc.xcmp.outnb struck_outnb early_pulse fall=3303.125e-9
xs_nb_late xadc.xcmp.outpb xadc.xcmp.outnb struck_outnb late_pulse fall=3459.375e-9

* Each struck net takes its strikes through a 0 V source, so the run records the current that lands.
vsense_outpa xadc.xcmp.outpa struck_outpa 0
vsense_outna xadc.xcmp.outna struck_outna 0
vsense_outpb xadc.xcmp.outpb struck_outpb 0
vsense_outnb xadc.xcmp.outnb struck_outnb 0

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.xcmp.outpa) v(xadc.xcmp.outna) v(xadc.xcmp.outpb) v(xadc.xcmp.outnb)
+ v(xadc.xcmp.clka) v(xadc.xcmp.clkb) i(vsense_outpa) i(vsense_outna) i(vsense_outpb) i(vsense_outnb)
tran 0.5n 3775n 0 0.5n

* each comparator clock in the evaluation of its first strike, which shows that the names reach the core
meas tran a_clock_v find v(xadc.xcmp.clka) at=1808.1n
meas tran b_clock_v find v(xadc.xcmp.clkb) at=2808.1n

* write the struck nodes, the comparator clocks and the strike currents at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xadc.xcmp.outpa) v(xadc.xcmp.outna) v(xadc.xcmp.outpb) v(xadc.xcmp.outnb)
+ v(xadc.xcmp.clka) v(xadc.xcmp.clkb) i(vsense_outpa) i(vsense_outna) i(vsense_outpb) i(vsense_outnb)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
