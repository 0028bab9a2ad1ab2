# Routed slack at each corner with the extracted parasitics, for the reg_flow bench
set ::clock_tree_built 1
source $::env(REG_SDC)

# Port loads set after the SPEF was read are timed wrongly until it is read again.
read_spef $::env(RESULTS_DIR)/6_final.spef

set summary [open $::env(REPORTS_DIR)/6_reg_timing.rpt w]
foreach corner $::env(CORNERS) {
  puts $summary "$corner setup_slack_ns [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $summary "$corner hold_slack_ns [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $summary

# paths for the datasheet
set paths $::env(REPORTS_DIR)/6_reg_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 3 \
      -format full_clock_expanded >> $paths
    report_checks -corner $corner -path_delay $delay \
      -from [all_registers -clock_pins -fall_clock sclk] -to [get_ports sdo] \
      -format full_clock_expanded >> $paths
    report_checks -corner $corner -path_delay $delay -from [get_ports sdi] \
      -format full_clock_expanded >> $paths
    report_checks -corner $corner -path_delay $delay -from [get_ports csb] -to [get_ports sdo] \
      -format full_clock_expanded >> $paths
  }
}
