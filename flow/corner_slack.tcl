# WORST SLACK PER CORNER
# The flow's own metrics give only the worst over both corners, so each corner is written
# here from the final session, which has the routed parasitics loaded. A corner with no
# timed path would report an infinite slack, so it stops the flow instead.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $side]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
      error "no $check path timed at the $corner corner"
    }
    puts $report [format "%s_%s_slack_ns = %.4f" $corner $check $slack]
  }
}
close $report
