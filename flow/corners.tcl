# ------------------------------------------------------------------------------
# corners.tcl    worst slack of each corner after the final report
# ------------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $report [format "corner %s %s_slack_ns %.4f" $corner $check [worst_slack -corner $corner $side]]
  }
}
close $report
