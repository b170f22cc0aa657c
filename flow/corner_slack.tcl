# worst slack at each corner

# Write one line a corner and check (corner, check, slack in ns) for
# run_flow.py. The flow's own metrics give only the worst over all corners.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check path} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [worst_slack -corner $corner -$path]]
  }
}
close $report
