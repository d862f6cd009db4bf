# Timing and power of the routed pvtmon_seq

# Load the routed design at one library
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(REPORT_LIB)
read_sdc $::env(PVTMON_SDC)
set_propagated_clock [all_clocks]

# Annotate the extracted wires
read_spef $::env(RESULTS_DIR)/6_final.spef

# Print the figures for run.sh
if { $::env(REPORT_KIND) == "timing" } {
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  check_setup -verbose
  puts "figure setup [sta::format_time [sta::worst_slack_cmd max] 4]"
  puts "figure hold [sta::format_time [sta::worst_slack_cmd min] 4]"
} else {
  set_power_activity -input -activity $::env(INPUT_ACTIVITY) -duty 0.5
  report_power -digits 6
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "figure power %.6e" $total]
}
