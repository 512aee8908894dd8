# after the final report, with the extracted parasitics: the worst setup and hold slack at each
# corner, one line each: CORNER setup|hold SLACK_NS
set rpt [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      puts $rpt "$corner $check none"
    } else {
      puts $rpt "$corner $check [sta::format_time [$path slack] 4]"
    }
  }
}
close $rpt
