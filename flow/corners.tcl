# each corner is reported on its own, and the worst of them is taken when the
# report is read
proc section { report title } {
  set out [open $report a]
  puts $out "\n$title"
  close $out
}

foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_corner_$corner.rpt
  set out [open $report w]
  puts $out "corner $corner"
  close $out

  section $report setup
  report_checks -scenes $corner -path_delay max -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 >> $report

  section $report hold
  report_checks -scenes $corner -path_delay min -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 >> $report

  section $report electrical
  report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -violators \
    -digits 4 >> $report

  section $report constraints
  check_setup >> $report

  section $report end
}
