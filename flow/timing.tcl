# Routed logic timed at one corner, with only that corner's Liberty loaded
set results $::env(EMBRIX_RESULTS)

read_liberty $::env(EMBRIX_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(EMBRIX_SDC)
set_propagated_clock [all_clocks]

# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $results/6_final.spef

puts "corner $::env(EMBRIX_CORNER)"
puts "liberty [file tail $::env(EMBRIX_LIBERTY)]"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
write_sdc -no_timestamp $::env(EMBRIX_APPLIED_SDC)
