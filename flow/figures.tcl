# ---------------------------------------------------------------------------
# figures.tcl  routed slack and power of lickstart_logic at each corner
# ---------------------------------------------------------------------------
# Runs in the final report's session, with the extracted parasitics read.
sta::redirect_file_begin $::env(REPORTS_DIR)/6_corners.rpt

report_units

foreach corner $::env(CORNERS) {
  puts "corner $corner"
  puts "slack max"
  report_checks -path_delay max -scenes $corner -format slack_only
  puts "slack min"
  report_checks -path_delay min -scenes $corner -format slack_only
  puts "power"
  report_power -corner $corner
}

sta::redirect_file_end
