# SAR controller constraints

source /opt/signoff/sdc.tcl

# Bit clock
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
# Each output drives a small gate on the analog side (a line driver or clock_gen) or an output
# buffer of the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decisions
# DA and DB can only move after the falling CLK edge starts a decision, and they are settled
# 4 ns later at the decision-time limit.
set outside [at_mean_arrival clk]
set decisions [get_ports {da db}]
set_input_delay {*}$outside -max [expr {$clk_period / 2 + 4.0}] $decisions
set_input_delay {*}$outside -min [expr {$clk_period / 2}] $decisions

# Board inputs
set board [get_ports {start pd}]
set_input_delay {*}$outside -max [expr {$clk_period * 0.3}] $board
set_input_delay {*}$outside -min 0.0 $board

# PD release has no removal check
# PD resets every register at once. At its release only the synchroniser's first stage and the
# pending START flag can take a new value. The second stage resolves the first, and the pending
# flag is not read before the wake-up count ends.
set_false_path -hold -from [get_ports pd]

# DAC word and phases
# The drivers need the new word within 3 ns of the edge to settle in the 12 ns left of the
# high half-cycle.
set analog_budget 3.0
set analog [get_ports {track cmp_en dac[*] dac_n[*]}]
set_output_delay {*}$outside -max [expr {$clk_period - $analog_budget}] $analog
set_output_delay {*}$outside -min 0.0 $analog

# Output word
set word [get_ports {code[*] valid upset}]
set_output_delay {*}$outside -max [expr {$clk_period * 0.3}] $word
set_output_delay {*}$outside -min 0.0 $word
