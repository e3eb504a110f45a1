# one corner's library alone
read_liberty $env(SLACK_LIB)
read_db $env(RESULTS_DIR)/6_final.odb
read_sdc $env(SLACK_SDC)
read_spef $env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

puts "corner $env(SLACK_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
