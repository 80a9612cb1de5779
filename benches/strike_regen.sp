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

* strikes, 100 fC with 5 ps and 50 ps time constants, drawn to ground
* Frame 1 samples at 1287.5 ns and is left alone. Frame k samples at 787.5 + 500 k ns, and its
* decision cycle c (2 .. 15) evaluates from 740.625 + 500 k + 31.25 c ns, when the clock pin is
* halfway down. Each struck frame takes one net twice: early at its MSB (cycle 2), 0.45 ns after
* that point, as the comparator clock rises between ff_hot and ss_cold, and late in cycle 7,
* 0.4 ns later in the evaluation, half way through regeneration at tt.
* The input asks for bit 1 at the MSB (DA = DB = 0), so there a strike on OUTNA or OUTPB favours
* the wrong bit and one on OUTPA or OUTNB pushes the way that the pair already goes. Cycle 7
* decides bit 2, or bit 3 after one re-decision, and both are 0, so there the senses swap.
is_pa_early xadc.xcmp.outpa 0 exp(0 2.2222m 1803.575n 5p 1803.575n 50p)
is_pa_late xadc.xcmp.outpa 0 exp(0 2.2222m 1959.825n 5p 1959.825n 50p)
is_na_early xadc.xcmp.outna 0 exp(0 2.2222m 2303.575n 5p 2303.575n 50p)
is_na_late xadc.xcmp.outna 0 exp(0 2.2222m 2459.825n 5p 2459.825n 50p)
is_pb_early xadc.xcmp.outpb 0 exp(0 2.2222m 2803.575n 5p 2803.575n 50p)
is_pb_late xadc.xcmp.outpb 0 exp(0 2.2222m 2959.825n 5p 2959.825n 50p)
is_nb_early xadc.xcmp.outnb 0 exp(0 2.2222m 3303.575n 5p 3303.575n 50p)
is_nb_late xadc.xcmp.outnb 0 exp(0 2.2222m 3459.825n 5p 3459.825n 50p)

.control
save v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.xcmp.outpa) v(xadc.xcmp.outna) v(xadc.xcmp.outpb) v(xadc.xcmp.outnb)
tran 0.5n 3760n 0 0.5n

* write the struck nodes at every time point
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(xadc.xcmp.outpa) v(xadc.xcmp.outna) v(xadc.xcmp.outpb) v(xadc.xcmp.outnb)

* write the words on a 0.5 ns grid
linearize v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata words.txt v(vdd) v(vref) v(pd) v(vinp) v(vinn) v(valid) v(upset) v(xadc.track) v(xadc.da) v(xadc.db)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
