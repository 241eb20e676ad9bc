# Run by the flow after its final report (POST_FINAL_REPORT_TCL), in the same session: the
# worst setup and hold slack at each corner of CORNERS, with the routed design's extracted
# parasitics, into the flow's reports folder. Setup counts recovery checks and hold removal.
set report_path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_path w]
puts $report "# corner check worst_slack_ns"
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -$side -corner $corner]]
  }
}
close $report
puts "Corner slacks written to $report_path"
