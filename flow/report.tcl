# Routed flowcal_logic at one corner

# Read the routed design at this corner
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Drop the 5% derate where the corner is for the datasheet
if { !$::env(FLOW_DERATE) } {
  unset_timing_derate
}

# Extract with the corner's RC
# The kit gives one set of rules, so the slow corner scales them up and the fast one down.
set rc_factor $::env(FLOW_RC_FACTOR)
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -to [get_ports {word[*]}] -format full_clock_expanded -digits 3
check_setup -verbose

# Print the slacks
puts [format "flow_figure setup_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "flow_figure hold_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# Print the latest word bit from the clk pin, tree included
set word_path [lindex [find_timing_paths -path_delay max -to [get_ports {word[*]}] -sort_by_slack] 0]
if { $word_path != "" } {
  puts [format "flow_figure word_delay_ns %.4f" [sta::time_sta_ui [[$word_path path] arrival]]]
}

# Print the antenna violations
puts "flow_figure antenna_nets [check_antennas]"

# Print the power at the stated activity
if { $::env(FLOW_POWER) } {
  set_power_activity -global -activity $::env(FLOW_ACTIVITY)
  set_power_activity -input -activity $::env(FLOW_ACTIVITY)
  report_power -digits 6
  set total_w [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "flow_figure power_mw %.6f" [expr {1000 * $total_w}]]
}
