# worst slack and paths at each corner of the routed block, with the SDC's derates
set slack_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $slack_report "corner $corner"
  puts $slack_report "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $slack_report "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $slack_report

set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -fields {slew cap} >> $paths
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -fields {slew cap} >> $paths
}
