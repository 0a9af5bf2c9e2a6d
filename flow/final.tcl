# final layout at the slow and fast corners, with the flow's own parasitics
set results $::env(RESULTS_DIR)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb

# the openrcx rules hold one process corner, so both corners read the same parasitics,
# again once the sdc has set its loads, which are otherwise left out
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(TEST_LOGIC_SDC)
read_spef $results/6_final.spef

report_checks -path_delay min_max -group_path_count 2 -fields {slew cap fanout} -digits 3
puts "constraints_complete [check_setup -verbose]"
foreach corner {slow fast} {
    puts "setup_slack $corner [format %.4f [worst_slack -corner $corner -max]]"
    puts "hold_slack $corner [format %.4f [worst_slack -corner $corner -min]]"
}

puts "antenna_nets [check_antennas -verbose]"
