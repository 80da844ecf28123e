# Worst slack at each corner on the routed block, in ns, beside the stock final report

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts $report [format "%s %.4f %.4f" $corner $setup $hold]
}
close $report

# Endpoints with no required time, and ports with no input or output delay, each listed.
# check_setup writes nothing when all is constrained, so the closing line tells a clean
# check from one that never ran.
set unconstrained $::env(REPORTS_DIR)/6_unconstrained.rpt
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay > $unconstrained
set report [open $unconstrained a]
puts $report "end of check_setup"
close $report
