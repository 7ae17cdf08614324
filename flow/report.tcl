# Slack and violations of the routed controller

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# Load the routed design at both corners
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIBERTY)
read_liberty -corner fast $::env(FAST_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst paths of each corner
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded > $reports/final_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded > $reports/final_hold_$corner.rpt
}
report_check_types -violators -max_slew -max_capacitance -max_fanout -recovery -removal > $reports/final_checks.rpt

# Print the worst slack over both corners
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# Count what the flow leaves unrepaired
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]
set antennas [check_antennas -report_file $reports/final_antennas.log]
puts "electrical violations: $electrical"
puts "antenna violations: $antennas"
puts "setup endpoints failing: [sta::endpoint_violation_count max]"
puts "hold endpoints failing: [sta::endpoint_violation_count min]"
