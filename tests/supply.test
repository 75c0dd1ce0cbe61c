# Supply power tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# Source current -100 uA, with a pulse of -300 uA that is 0.9 us long between its mid-points
proc record {} {
    set times {}; set currents {}
    for {set k 0} {$k <= 100} {incr k} {
        set t [expr {$k * 0.1e-6}]
        lappend times $t
        lappend currents [expr {$t > 2.05e-6 && $t < 2.95e-6 ? -300e-6 : -100e-6}]
    }
    list $times $currents
}

test supply-known {a steady 100 uA at 1.2 V is 120 uW} -body {
    lassign [record] times currents
    format %.3f [supply::power $times $currents 4e-6 9e-6 1.2]
} -result 120.000

test supply-pulse {a window over the pulse counts its charge once} -body {
    lassign [record] times currents
    format %.3f [supply::power $times $currents 1e-6 5e-6 1.2]
} -result 174.000

test supply-sign {a source that sinks current gives negative power} -body {
    lassign [record] times currents
    set sunk [lmap i $currents {expr {-$i}}]
    format %.3f [supply::power $times $sunk 4e-6 9e-6 1.2]
} -result -120.000

test supply-outside {a window past the record fails} -body {
    lassign [record] times currents
    supply::power $times $currents 4e-6 12e-6 1.2
} -returnCodes error -match glob -result {supply: window * is outside the record}

test supply-reversed {a window that ends before it starts fails} -body {
    lassign [record] times currents
    supply::power $times $currents 5e-6 4e-6 1.2
} -returnCodes error -match glob -result {supply: window ends*}

test supply-garbled {a current that is not a number fails} -body {
    lassign [record] times currents
    supply::power $times [lreplace $currents 5 5 nan?] 4e-6 9e-6 1.2
} -returnCodes error -match glob -result {supply: value 5 is not a number*}

cleanupTests
