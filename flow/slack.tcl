# Worst setup and hold slack of one flow result at one corner, with the 5% derate
foreach library $::env(PUFIR_LIBRARIES) {
  read_liberty $library
}
read_db $::env(PUFIR_ODB)
read_sdc $::env(PUFIR_SDC)
read_spef $::env(PUFIR_SPEF)
set_propagated_clock [all_clocks]

unset_timing_derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if { [llength [all_clocks]] != 2 } {
  error "expected the clocks ck2g and ck_word, found [get_full_name [all_clocks]]"
}

report_clock_properties
report_clock_min_period
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

# worst slacks in seconds, for the bench
puts "pufir_slack setup [sta::worst_slack_cmd max]"
puts "pufir_slack hold [sta::worst_slack_cmd min]"
