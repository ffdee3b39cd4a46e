# Worst slack at each corner
set report $::env(REPORTS_DIR)/6_corners.rpt
set out [open $report w]
puts $out "time unit [sta::unit_scale_suffix time]"
close $out
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "\ncorner $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
  }
}
