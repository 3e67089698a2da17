# CORNER CHECKS
# The stock finish report gives the worst path over both corners only, so each corner
# is reported on its own, setup and hold, on the extracted parasitics.
set corner_report $::env(REPORTS_DIR)/6_corner_checks.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $corner_report a]
    puts $stream "\n==== corner $corner path_delay $delay"
    close $stream
    report_checks -corner $corner -path_delay $delay -digits 4 >> $corner_report
  }
}
