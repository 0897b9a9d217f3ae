# worst path of each check at each corner, for flow/report.py
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
close $report

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $::env(REPORTS_DIR)/6_corners.rpt a]
    puts $report "== $check $corner"
    close $report
    report_checks -path_delay $delay -scenes $corner -format full -digits 4 \
      >> $::env(REPORTS_DIR)/6_corners.rpt
  }
}
