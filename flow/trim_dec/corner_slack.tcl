# worst path of each corner, with the parasitics and derate of the final report
set path $::env(REPORTS_DIR)/6_corners.rpt
close [open $path w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -corner $corner -format summary -digits 4 >> $path
  }
}
