# Slack at each corner

set report [file join $::env(REPORTS_DIR) corners.rpt]
set handle [open $report w]
puts $handle "# worst slack in ps: check corner capture_clock slack"

# Report the worst path of each group
foreach corner $::env(CORNERS) {
  foreach {check direction} {setup max hold min} {
    set ends [find_timing_paths -path_delay $direction -scenes $corner -group_path_count 1 -sort_by_slack]
    if { [llength $ends] == 0 } {
      puts $handle "$check $corner none unconstrained"
    }
    foreach end $ends {
      set clock [get_property $end endpoint_clock]
      set name [expr {$clock eq "" ? "none" : [get_property $clock full_name]}]
      puts $handle [format "%s %s %s %.4f" $check $corner $name [get_property $end slack]]
    }
  }
}
close $handle

# Keep the worst paths beside the figures
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 2 >> $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 2 >> $report
}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
