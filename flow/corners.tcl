# worst slack of each corner on the routed block with its extracted parasitics,
# because the flow's own final report gives one figure over both corners
set stream [open [file join $::env(REPORTS_DIR) jasfab_corners.rpt] w]
puts $stream "time_unit [sta::unit_scale time]"
foreach corner $::env(CORNERS) {
  puts $stream "corner $corner setup_ws [sta::format_time [sta::worst_slack_scene $corner max] 4]"
  puts $stream "corner $corner hold_ws [sta::format_time [sta::worst_slack_scene $corner min] 4]"
}
close $stream
