# Routed controller antenna check

read_db $::env(RESULTS_DIR)/6_final.odb
check_antennas -verbose
