# One corner's Liberty alone, as each corner is judged apart.
set results $::env(FLOW_RESULTS)
read_liberty $::env(FLOW_LIBERTY)
read_db [file join $results 6_final.odb]
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef [file join $results 6_final.spef]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
