* Obelisk-Twin strike source triggered by a delayed clock edge

* one strike, 100 fC with 5 ps and 50 ps time constants
* SIGN 1 draws the charge from STRUCK and -1 pushes it in. It returns through SENSE, which the deck
* ties to ground through a 0 V source that measures it.
* The trigger is delayed by LAG seconds in the event domain, so the simulator places a time point on
* the delayed edge. A timer that waits out a long delay by itself can step over the 5 ps rise in a
* quiet stretch and lose or double the charge. The timer counts 1 V per ns while the delayed step is
* at its ACTIVE level (1 high, 0 low) inside FROM to TO, and the strike starts 1 ps into the count.
* The window must open while the delayed step is inactive, and the active phase must outlast the
* strike by 2 ns.
.subckt strike_map_pulse trigger struck sense lag=0 active=1 sign=1 from=0 to=0
atrigger [trigger] [trigger_d] strike_map_in
alag trigger_d late_d strike_map_lag
aback [late_d] [late] strike_map_out
.model strike_map_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model strike_map_lag d_buffer(rise_delay={lag} fall_delay={lag})
.model strike_map_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
btimer 0 timer i = (time > {from} && time < {to}) * 0.5 * (1 + ({2 * active - 1}) * tanh((v(late) - 0.5) / 0.02))
ctimer timer 0 1n
rtimer timer 0 1meg
bstrike struck sense i = ({sign * 1e-13 / 45e-12}) * (exp(-uramp(v(timer) - 0.001) / 0.05) - exp(-uramp(v(timer) - 0.001) / 0.005))
.ends strike_map_pulse
