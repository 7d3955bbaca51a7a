read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design almo_counter
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
