# Sequencer slack at the slow and fast corners

# Read the routed design and its extracted parasitics
set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $results/6_final.sdc
if {![file exists $results/6_final.spef]} {
    puts "timing: no 6_final.spef in $results"
    exit 1
}
read_spef $results/6_final.spef

# Fail on an unconstrained endpoint or an unclocked register
with_output_to_variable unconstrained { check_setup -verbose -unconstrained_endpoints -no_clock }
if {[string trim $unconstrained] ne ""} {
    puts "timing: constraints incomplete"
    puts $unconstrained
    exit 1
}
puts "timing: no unconstrained endpoint"

# Derate every delay by 5%: late paths slower, early paths faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst setup and hold slack of each corner
foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "timing: %s setup %.4f ns hold %.4f ns" $corner $setup $hold]
}
report_checks -path_delay max -corner slow -format end -group_path_count 3
report_checks -path_delay min -corner fast -format end -group_path_count 3
exit 0
