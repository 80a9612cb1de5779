* Obelisk-Twin strike source triggered by a comparator clock

* one strike, 100 fC with 5 ps and 50 ps time constants, drawn from STRUCK to ground
* A timer counts 1 V per ns while CLK is above VDD/2, from 1 ns before the clock pin falls at
* FALL until 5 ns after it, and the strike starts when the timer reaches DELAY in ns. The
* trigger is a tanh step 20 mV wide rather than a comparison, and the timer is 1 nF, so the
* time steps resolve its start to well under 1 ps.
.subckt strike_pulse clk struck fall=0 delay=0
btimer 0 timer i = (time > {fall - 1e-9} && time < {fall + 5e-9})
+ * 0.5 * (1 + tanh((v(clk) - {vdd/2}) / 0.02))
ctimer timer 0 1n
rtimer timer 0 1T
bstrike struck 0 i = {1e-13 / 45e-12} * (exp(-uramp(v(timer) - {delay}) / 0.05)
+ - exp(-uramp(v(timer) - {delay}) / 0.005))
.ends strike_pulse
