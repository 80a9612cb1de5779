# Routed controller timing at one corner

# Load the routed block with one Liberty view
read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Apply the constraints and their 5% derates to the built tree
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# Check the constraints and the annotation
check_setup -verbose
report_parasitic_annotation

# Report the worst paths
puts "timing: corner $::env(TIMING_CORNER)"
puts "timing: setup path"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "timing: hold path"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Report the clock port to each analog output
# The arrival at a port counts from the clock port, tree included, which is the delay that the
# transistor benches give the controller's outputs.
puts "timing: analog outputs"
report_checks -path_delay max -to [get_ports {track cmp_en dac[*] dac_n[*]}] -format end \
  -group_path_count 100 -digits 3
puts "timing: end"
