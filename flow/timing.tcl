# the bench sets RESULTS_DIR, LIB_FILE, SDC_FILE and SPEF_FILE
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIB_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF_FILE)

puts "== annotation"
report_parasitic_annotation -report_unannotated

# the clock tree's dummy loads drive no net, so they have no parasitics either
puts "== unconnected"
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "output"} continue
    set net [get_nets -quiet -of_objects $pin]
    if {[llength $net] == 0 || $net eq "NULL"} {
        puts [get_full_name $pin]
    }
}

puts "== check_setup"
check_setup -verbose

puts "== paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end"
