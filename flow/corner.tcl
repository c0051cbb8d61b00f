# one corner loaded at a time, as the flow's multi-corner session mixes generated clock latencies
set corner $::env(LWB_CORNER)
set results $::env(LWB_RESULTS)

read_liberty $::env(LWB_LIB)
read_db [file join $results 6_final.odb]

# the platform's extraction rules have one corner, so the wires are scaled 10% up at slow and down at fast
define_process_corner -ext_model_index 0 X
set scale [dict get {slow 1.1 fast 0.9} $corner]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
extract_parasitics -ext_model_file $::env(LWB_RCX)
set spef [file join $::env(LWB_WORK) $corner.spef]
write_spef $spef

# the port budgets need the tree's latencies, so the parasitics come before the constraints
read_spef $spef
set ::clock_tree_built 1
read_sdc $::env(LWB_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -to [get_ports run] -path_delay min_max -format full_clock_expanded

report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
