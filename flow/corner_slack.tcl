# ------------------------------------------------------------------
# corner_slack.tcl  worst slack at each corner after routing
# ------------------------------------------------------------------

# The stock report holds only the worst setup slack over both corners,
# so each corner and check is written out here.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner check slack_ns"
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
