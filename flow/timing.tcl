# one corner of the final design
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# the parasitics go in after the sdc, because a load set later is timed wrongly until they are read again
read_spef $::env(TIMING_RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set figures [open $::env(TIMING_FIGURES) w]
puts $figures "setup_slack [worst_slack -max]"
puts $figures "hold_slack [worst_slack -min]"
puts $figures "slew_violations [sta::max_slew_violation_count]"
puts $figures "capacitance_violations [sta::max_capacitance_violation_count]"
puts $figures "fanout_violations [sta::max_fanout_violation_count]"
puts $figures "antenna_violations [check_antennas]"
close $figures
