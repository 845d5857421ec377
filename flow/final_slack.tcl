# Final slack reports: setup at the slow corner, hold at the fast corner
#
# Run by the flow's final report step on the extracted layout. Each report begins with the units, so that its
# reader converts the slacks to ns itself.

proc write_slack_report { file_name path_delay corner } {
  set path [file join $::env(REPORTS_DIR) $file_name]
  tee -file $path -quiet { report_units }
  report_checks -path_delay $path_delay -corner $corner -group_path_count 10 -endpoint_path_count 1 \
    -fields {slew cap} -format full_clock_expanded -digits 4 >> $path
}

write_slack_report 6_setup_slow.rpt max slow
write_slack_report 6_hold_fast.rpt min fast
