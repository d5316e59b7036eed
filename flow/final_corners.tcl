# Worst slack at each corner

# Write setup and hold slack of each corner
set unit [sta::unit_scale_abbrev_suffix time]
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach side {max min} {
    puts $report "worst slack $side [format %.4f [sta::worst_slack -scene $corner -$side]] $unit"
  }
}
close $report
