# Routed slack of one corner
read_db $::env(RW_ODB)
read_liberty $::env(RW_LIB)
read_sdc $::env(RW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RW_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

puts "endpoints [sta::endpoint_count]"
puts "setup_slack [format %.4f [sta::worst_slack -max]]"
puts "hold_slack [format %.4f [sta::worst_slack -min]]"
