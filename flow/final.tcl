# Final checks at one corner

# Load one corner's Liberty and the final layout
set corner $::env(CHECK_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb

# Time the routed design on its extracted parasitics
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
check_setup -verbose

puts "check setup_slack_ns [format %.4f [worst_slack -max]]"
puts "check hold_slack_ns [format %.4f [worst_slack -min]]"

# Count antenna violations on the routed wires
puts "check antenna_violations [check_antennas]"
