set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]

# SLACK AT EACH CORNER
# The stock reports give the worst of both corners together, so each corner
# gets its own endpoint tables.
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n=========================================================================="
    puts $channel "finish $corner $check endpoints"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -corner $corner -path_delay $side -format end -group_path_count 5 \
      -digits 3 >> $report
  }
}
