set clk_period 31.25
set analog_budget 3.0
set_output_delay -max [expr {$clk_period - $analog_budget}] [get_ports dac[0]]
