foreach library $::env(HOMIR_LIBERTY) {
  read_liberty $library
}
read_db $::env(HOMIR_ODB)
read_sdc $::env(HOMIR_SDC)
read_spef $::env(HOMIR_SPEF)
set_propagated_clock [all_clocks]

# PATHS
set report $::env(HOMIR_REPORT)
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} \
  -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} \
  -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max >> $report
report_worst_slack -min >> $report
report_tns -max >> $report
report_tns -min >> $report

# FIGURES
puts "homir setup_slack = [sta::worst_slack -max]"
puts "homir hold_slack = [sta::worst_slack -min]"
puts "homir setup_tns = [sta::total_negative_slack -max]"
puts "homir hold_tns = [sta::total_negative_slack -min]"
puts "homir max_slew = [sta::max_slew_violation_count]"
puts "homir max_capacitance = [sta::max_capacitance_violation_count]"
puts "homir max_fanout = [sta::max_fanout_violation_count]"
