# ---------------------------------------------------------------------------
# corner_report.tcl : worst slack of each library corner
# ---------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "corner setup_slack_ns hold_slack_ns"

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
    set hold  [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
    puts $report [format "%-6s %.4f %.4f" $corner $setup $hold]
}

close $report
