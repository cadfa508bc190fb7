# ============================================================================
# corner_slack.tcl  worst slack of each path group at each corner
# ============================================================================
# The stock report gives the worst path over both corners together. These
# tables go into the same report, one corner at a time, for the figures.
set report $::env(REPORTS_DIR)/6_finish.rpt

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set title "finish report_checks -path_delay $delay -scenes $corner"
    set channel [open $report a]
    puts $channel "\n=========================================================================="
    puts $channel $title
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
