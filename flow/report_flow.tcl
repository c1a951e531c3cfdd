# Sign-off timing and antenna check of the routed logic

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Load one corner
read_liberty $::env(FLOW_LIB)
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CADRUNG_ROOT)/flow/cadrung_logic.sdc
read_spef $results/6_final.spef

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# Print the figures
# worst_slack_cmd returns seconds, so format_time brings it to the SDC's ns.
puts "flow_figure $corner setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "flow_figure $corner hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
if { $corner == "slow" } {
  puts "flow_figure all antenna_violations [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas.log]"
}
