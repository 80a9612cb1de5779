* Obelisk-Twin strike source triggered by a delayed clock edge

* one strike, 100 fC with 5 ps and 50 ps time constants, drawn from STRUCK (SIGN 1) or pushed into it (SIGN -1)
* The trigger net is copied into the event domain, delayed there by LAG seconds and brought back as a
* 0 to 1 V step. The timer counts 1 V per ns while that step is at its active level (ACTIVE 1 high,
* 0 low) inside the window FROM to TO, and the strike starts at its first count. The window must open
* while the delayed step is inactive, and the trigger's active phase must outlast the strike by 2 ns.
* The delayed edge is an event, so the simulator places a time point on it. A timer that waits for a
* long delay on its own can step over the 5 ps rise in a quiet stretch and lose or double the charge.
.subckt strike_map_pulse trigger struck lag=0 active=1 sign=1 from=0 to=0
atrigger [trigger] [trigger_d] strike_map_in
alag trigger_d late_d strike_map_lag
aback [late_d] [late] strike_map_out
.model strike_map_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model strike_map_lag d_buffer(rise_delay={lag} fall_delay={lag})
.model strike_map_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
btimer 0 timer i = (time > {from} && time < {to}) * 0.5 * (1 + ({2 * active - 1}) * tanh((v(late) - 0.5) / 0.02))
ctimer timer 0 1n
rtimer timer 0 1T
bstrike struck 0 i = ({sign * 1e-13 / 45e-12}) * (exp(-uramp(v(timer)) / 0.05) - exp(-uramp(v(timer)) / 0.005))
.ends strike_map_pulse
