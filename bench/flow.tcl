# Sequencer flow bench

package require json

set root [pwd]
set netlist [file join $root build sequencer sequencer.v]
if {![file readable $netlist]} {
    puts stderr "flow: $netlist is missing; run make first"
    exit 2
}
if {![info exists env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 2
}
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 sequencer base]
set logs [file join $work logs ihp-sg13g2 sequencer base]

# Run the stock flow through finish
# Its lvs target fails as installed, so the flow stops before it and LVS is not run here.
puts "flow: stock flow on the sequencer in $work (LVS not run: the flow's make lvs fails as installed)"
set env(MESRING_ROOT) $root
set started [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                WORK_HOME=$work finish > [file join $work flow.log] 2>@1} message]} {
    puts stderr "flow: the stock flow failed (see [file join $work flow.log]): [lindex [split $message \n] end]"
    exit 1
}
puts "flow: the stock flow took [expr {[clock seconds] - $started}] s"

# Count the detailed router's violations
set metrics [file join $logs 5_2_route.json]
if {![file readable $metrics]} {
    puts stderr "flow: no $metrics"
    exit 1
}
set handle [open $metrics r]
set route [json::json2dict [read $handle]]
close $handle
if {![dict exists $route detailedroute__route__drc_errors]} {
    puts stderr "flow: $metrics has no detailedroute__route__drc_errors"
    exit 1
}
set violations [dict get $route detailedroute__route__drc_errors]

# Time the routed design at each corner with the 5% derate
set env(FLOW_RESULTS) $results
set env(SLOW_LIB) [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set env(FAST_LIB) [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
set log [file join $work timing.log]
if {[catch {exec openroad -no_init -exit [file join $root flow timing.tcl] > $log 2>@1} message]} {
    puts stderr "flow: timing failed (see $log)"
    exit 1
}
set handle [open $log r]
set text [read $handle]
close $handle
set setup Inf
set hold Inf
foreach corner {slow fast} {
    if {![regexp "timing: $corner setup (\\S+) ns hold (\\S+) ns" $text -> cornerSetup cornerHold]
        || ![string is double -strict $cornerSetup] || ![string is double -strict $cornerHold]} {
        puts stderr "flow: no slack for the $corner corner in $log"
        exit 1
    }
    puts "flow: $corner corner, setup $cornerSetup ns, hold $cornerHold ns"
    set setup [expr {min($setup, $cornerSetup)}]
    set hold [expr {min($hold, $cornerHold)}]
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
