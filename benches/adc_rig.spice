* Obelisk-Twin bench rig: supplies, bit clock and the macro with its loads

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefs vref_src 0 {vref}
rref vref_src vref 10

* input sources
rinp inp_src vinp 200
rinn inn_src vinn 200

* bit clock, 32 MHz, rising edges at 6.25 ns + k 31.25 ns
* Power-down is released at 150 ns while the clock is low, so its first edge after release is at 162.5 ns.
* The settling bench holds every high phase clock_hold longer.
.param clock_hold=0
vclk clk_src 0 pulse(0 {vdd} 6.15n 200p 200p {15.425n + clock_hold} {31.25n + clock_hold})
rclk clk_src clk 50
rstart start_src start 50
rpd pd_src pd 50

xadc vdd 0 vref vinp vinn clk start pd code7 code6 code5 code4 code3 code2 code1 code0 valid upset obelisk_adc

* output loads
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f
cupset upset 0 10f
