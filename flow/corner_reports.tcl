# ============================================================================
# corner_reports.tcl   Worst path of each corner after the final report
# ============================================================================

# The final report gives one worst slack over both corners together, so the
# worst path of every group is reported again for each corner on its own.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set heading [open $corner_report a]
    puts $heading "\n=========================================================================="
    puts $heading "finish report_checks -path_delay $delay -corner $corner"
    puts $heading "--------------------------------------------------------------------------"
    close $heading
    report_checks -path_delay $delay -corner $corner -format end -digits 3 >> $corner_report
  }
}
