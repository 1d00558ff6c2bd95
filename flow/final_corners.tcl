# Worst slack and paths at each corner

set corners_file $::env(REPORTS_DIR)/6_finish_corners.rpt
set corners_report [open $corners_file w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $corners_report \
      "corner $corner $check [format %.4f [sta::worst_slack -corner $corner -$side]]"
  }
}
close $corners_report

foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap input net fanout} -digits 4 >> $corners_file
}
