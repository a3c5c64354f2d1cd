# Worst paths at each corner
# The stock final report gives the worst slack over all corners only, so we add each
# corner's own worst setup and hold paths, read after the final extraction.
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "\n=========================================================================="
    puts $stream "finish $check $corner"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap} -digits 4 >> $report
  }
}
