# Final timing at one corner

foreach lib $::env(CORNER_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(PROJECT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Unconstrained paths would read as slack to spare, so the caller fails on
# any warning of check_setup
check_setup -verbose

report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
puts "setup slack [format %.4f [worst_slack -max]]"
puts "hold slack [format %.4f [worst_slack -min]]"
