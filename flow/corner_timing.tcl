# Only one corner's Liberty is loaded, so no latency of the other corner leaks in.
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
