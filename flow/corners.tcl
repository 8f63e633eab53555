# worst setup and hold endpoint of each corner, on the final parasitics
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
file delete $report

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "== corner $corner $check"
    close $channel
    report_checks -corner $corner -path_delay $delay -format end >> $report
  }
}
