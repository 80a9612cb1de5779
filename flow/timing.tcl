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
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
