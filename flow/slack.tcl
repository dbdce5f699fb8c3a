# worst slacks of the routed block on its extracted parasitics, a line a corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts $report "corner $corner setup $setup hold $hold"
}
close $report
