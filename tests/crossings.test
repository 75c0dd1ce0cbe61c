# Crossing table tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl crossings.tcl]

test crossings-figures {numbers are read and other lines are not} -body {
    crossings::figures "Note: starting\nradius_a = 0.9958\n  delay_ns = 4.3e-01\nstate = open\nx = 1 2\n"
} -result {radius_a 0.9958 delay_ns 4.3e-01}

test crossings-limits {a figure keeps the tighter bound of its rows, in either order} -body {
    set one {figure a.delay max 10}
    set two {figure a.delay max 5}
    list [crossings::limits [list $one $two]] [crossings::limits [list $two $one]]
} -result {{a.delay {max 5}} {a.delay {max 5}}}

test crossings-cell-low {a value under its minimum is marked} -body {
    list [crossings::cell 0.9921 {min 0.995 max 1.005}] [crossings::cell 0.9958 {min 0.995 max 1.005}]
} -result {{0.9921 (misses)} 0.9958}

test crossings-cell-high {a value over its maximum is marked, one under is not} -body {
    list [crossings::cell 12.5 {max 12}] [crossings::cell 11.5 {max 12}]
} -result {{12.5 (misses)} 11.5}

test crossings-cell-missing {a run without the figure says so} -body {
    crossings::cell "" {max 12}
} -result {no figure}

test crossings-table {one line a figure, one column a crossing} -body {
    set values [dict create ring.radius_a [dict create cold 0.998 hot 0.992]]
    crossings::table {cold hot} {ring.radius_a} $values {ring.radius_a {min 0.995}}
} -result {.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - cold
     - hot
   * - ring.radius_a
     - >= 0.995
     - 0.998
     - 0.992 (misses)}

test crossings-splice {the part replaces what stood between the markers} -body {
    crossings::splice "Intro\n\n.. crossings table start\n\nold\n\n.. crossings table end\n\nAfter" new
} -result "Intro\n\n.. crossings table start\n\nnew\n\n.. crossings table end\n\nAfter"

test crossings-no-markers {notes without markers fail} -body {
    crossings::splice "Intro only" new
} -returnCodes error -result {crossings: the notes have no pair of crossings table markers}

cleanupTests
