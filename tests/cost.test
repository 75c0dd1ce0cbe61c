# Run cost tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl cost.tcl]

# Lines of 'rusage all' as ngspice prints them
proc log {{analysis 78.26} {points 7517} {rejected 1238}} {
    return "Circuit Equations = 512
Transient timepoints = $points
Accepted timepoints = [expr {$points - $rejected}]
Rejected timepoints = $rejected
Total analysis time (seconds) = $analysis
Transient analysis time = $analysis
"
}

test cost-known {the three figures come from their own lines} -body {
    set result [cost::read [log]]
    list [dict get $result analysis_s] [dict get $result points] [dict get $result rejected]
} -result {78.26 7517 1238}

test cost-order {points and rejected points are not swapped} -body {
    set result [cost::read [log 5.5 100 20]]
    list [dict get $result points] [dict get $result rejected]
} -result {100 20}

test cost-accepted {the accepted count is not taken for the time points} -body {
    dict get [cost::read [log]] points
} -result 7517

test cost-missing {a log without the analysis time fails} -body {
    cost::read [string map {"Total analysis time (seconds) = 78.26" ""} [log]]
} -returnCodes error -result {cost: the log has 0 lines 'Total analysis time (seconds)', expected one}

test cost-twice {a log of two runs fails} -body {
    cost::read "[log][log]"
} -returnCodes error -result {cost: the log has 2 lines 'Total analysis time (seconds)', expected one}

test cost-garbled {a garbled count fails} -body {
    cost::read [string map {"Transient timepoints = 7517" "Transient timepoints = 7x17"} [log]]
} -returnCodes error -result {cost: 'Transient timepoints' is '7x17', not a count or a time}

test cost-rejected {more rejected points than points fails} -body {
    cost::read [log 1.0 10 20]
} -returnCodes error -result {cost: more rejected time points than time points}

cleanupTests
