# =============================================================================
# corner_slack.tcl : worst slack of each corner after extraction
# =============================================================================

set handle [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $handle "corner $corner"
  puts $handle [format "setup_slack %.4f" [sta::worst_slack -scene $corner -max]]
  puts $handle [format "hold_slack %.4f" [sta::worst_slack -scene $corner -min]]
}
close $handle

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} \
  > $::env(REPORTS_DIR)/6_corner_paths.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} \
  >> $::env(REPORTS_DIR)/6_corner_paths.rpt
