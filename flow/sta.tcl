foreach library $::env(CORNER_LIB) { read_liberty $library }
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
set_cmd_units -time ns

set ::clock_tree_built 1
source $::env(CHOP_SEQ_SDC)

# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(FINAL_SPEF)

# CHECKS
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# FIGURES
puts "worst_setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "worst_hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
