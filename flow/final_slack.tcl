# Worst slack at each corner

set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]
foreach {check corner side} {setup slow max hold fast min} {
  set report [open $path a]
  puts $report "$check at $corner"
  close $report
  report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $path
}
