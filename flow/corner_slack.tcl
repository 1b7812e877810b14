# worst slack of each corner, beside the stock 6_finish.rpt
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n=========================================================================="
    puts $channel "finish corner $corner $check"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
