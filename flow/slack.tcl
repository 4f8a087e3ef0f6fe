# one library corner per session, so no generated latency mixes corners
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "clocks = [llength [all_clocks]]"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
