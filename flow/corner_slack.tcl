# After the final report: worst setup and hold slack at each Liberty corner, on the
# extracted parasitics, for scripts/flow.py.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "# worst slack by corner, ns"
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $side]]
  }
}
close $report
