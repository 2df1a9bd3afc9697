# WORST PATHS AT EACH CORNER
# The stock report gives the worst corner alone, so every corner's worst setup and hold paths go to a report of their own.
set report $::env(REPORTS_DIR)/6_corner_timing.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -group_path_count 1 -digits 3 \
      -format full_clock_expanded >> $report
  }
}

# UNROUTED NETS
puts "design_is_routed [design_is_routed -verbose]"
