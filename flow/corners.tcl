# Worst slack at each corner on the routed block, in ns, beside the stock final report

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts $report [format "%s %.4f %.4f" $corner $setup $hold]
}
close $report
