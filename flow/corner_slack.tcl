# Worst setup and hold slack at each corner, on the finish stage's parasitics
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no $check path at corner $corner"
    }
    puts $corner_report "$corner $check [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}
close $corner_report
