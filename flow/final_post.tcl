# Final report hook

# Write the worst setup and hold path of each path group at each corner
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner {slow fast} {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -digits 3 \
      -format full_clock_expanded >> $corner_report
  }
}
