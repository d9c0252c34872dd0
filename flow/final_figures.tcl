# Figures for the flow bench

set report [open $::env(REPORTS_DIR)/6_figures.rpt w]

# Write the worst slack at each corner
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup slack %.4f" $corner [worst_slack -scene $corner -max]]
  puts $report [format "%s hold slack %.4f" $corner [worst_slack -scene $corner -min]]
}

# Count signal nets that have pins to join and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted nets $unrouted"

# Check antennas on the final layout
puts $report "antenna violations [check_antennas]"

close $report
