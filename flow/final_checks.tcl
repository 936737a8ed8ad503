# Final checks of the routed logic at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Print the worst slack of each check
puts "corner = $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Print the clear's recovery and removal at every register
puts "clear checks"
report_checks -path_delay max -to [get_pins */RESET_B] -group_path_count 100 -endpoint_path_count 1 -format end -digits 4
report_checks -path_delay min -to [get_pins */RESET_B] -group_path_count 100 -endpoint_path_count 1 -format end -digits 4

# Count the signal nets that have no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}
puts "unrouted nets = $unrouted"
check_antennas
