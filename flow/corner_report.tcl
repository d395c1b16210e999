# Timing of one corner

# Load the corner's Liberty alone
set corner $::env(RAISTEP_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}

# Load the final layout with its constraints and parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Write the worst setup and hold path of each path group, then the worst slacks
set report $::env(REPORTS_DIR)/6_${corner}_slack.rpt
report_checks -path_delay max -digits 3 -format full_clock_expanded > $report
report_checks -path_delay min -digits 3 -format full_clock_expanded >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
