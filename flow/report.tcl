set report $::env(REPORTS_DIR)/seqflow.rpt
set channel [open $report w]
foreach corner $::env(CORNERS) {
  puts $channel [format "slack %s setup %.4f" $corner [worst_slack -max -corner $corner]]
  puts $channel [format "slack %s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
close $channel

# worst paths for the reader
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded -digits 4 >> $report
}
