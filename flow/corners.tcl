# the stock final report merges the corners, so each corner's worst slack is written apart
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n$check slack, corner $corner"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
