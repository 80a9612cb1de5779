* controller model of a top level
.model obelisk_controller d_cosim(simulation="$ROOT/build/cosim/controller_cosim.so" delay=3.5n)
.model obelisk_in_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
