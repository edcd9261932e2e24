# Worst slack of each corner

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report_file w]
foreach corner {slow fast} {
  foreach {check side} {setup -max hold -min} {
    puts $stream [format "%s %s %.4f" $corner $check [sta::worst_slack $side -corner $corner]]
  }
}
close $stream

# keep the paths behind them
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}
puts "corner_report: wrote $report_file"
