set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# SLACK AT EACH CORNER
foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -scene $corner -max]]
  puts $report [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -scene $corner -min]]
}

# WORST SLEW
set slew 0.0
foreach pin [concat [get_pins -hierarchical *] [get_ports *]] {
  set value [get_property $pin slew_max]
  if { $value > $slew } {
    set slew $value
  }
}
puts $report [format "max_slew_ns = %.4f" $slew]

close $report
