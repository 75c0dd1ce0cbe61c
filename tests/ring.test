# Ring fit tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc decay {first radius count} {
    set states {}
    for {set k 0} {$k < $count} {incr k} {
        lappend states [expr {$first * pow(-$radius, $k)}]
    }
    return $states
}

test radius-known {a decay of 0.998 per update fits 0.998} -body {
    expr {abs([ring::radius [decay 0.4 0.998 32]] - 0.998) < 1e-12}
} -result 1

test radius-growing {a growing ring fits above one} -body {
    expr {abs([ring::radius [decay -0.3 1.004 32]] - 1.004) < 1e-12}
} -result 1

test radius-offset-short {an offset pulls a short fit below the radius, and a long one less so} -body {
    set states {0.4}
    for {set k 1} {$k < 12} {incr k} {
        lappend states [expr {-0.998 * [lindex $states end] + 2e-4}]
    }
    set short [ring::radius [lrange $states 0 5]]
    set long [ring::radius $states]
    list [format %.5f $short] [format %.5f $long] [expr {$short < $long && $long < 0.998}]
} -result {0.99790 0.99795 1}

test radius-wrong-sign {a ring without sign alternation fits a negative radius} -body {
    expr {[ring::radius [decay 0.4 -0.99 32]] < 0}
} -result 1

test centre-ideal {two equal paths sit exactly at fs/4} -body {
    expr {[ring::centre [decay 0.4 0.997 32] [decay 0.38 0.997 32]] < 1e-9}
} -result 1

test centre-known-offset {a ring at 1.02 fs/4 reads 2 percent} -body {
    set a {}; set b {}
    set omega [expr {2.0 * acos(-1) * 0.25 * 1.02}]
    for {set n 0} {$n < 64} {incr n} {
        set y [expr {0.4 * pow(0.999, $n) * cos($omega * $n + 0.3)}]
        if {$n % 2 == 0} { lappend a $y } else { lappend b $y }
    }
    expr {abs([ring::centre $a $b] - 2.0) < 1e-6}
} -result 1

test centre-low-offset {a ring at 0.97 fs/4 reads 3 percent} -body {
    set a {}; set b {}
    set omega [expr {2.0 * acos(-1) * 0.25 * 0.97}]
    for {set n 0} {$n < 64} {incr n} {
        set y [expr {0.4 * cos($omega * $n + 1.1)}]
        if {$n % 2 == 0} { lappend a $y } else { lappend b $y }
    }
    expr {abs([ring::centre $a $b] - 3.0) < 1e-6}
} -result 1

test figures-per-path {unequal radii land on their own paths in either order} -body {
    set one [ring::figures [decay 0.4 0.996 32] [decay 0.4 1.002 32]]
    set two [ring::figures [decay 0.4 1.002 32] [decay 0.4 0.996 32]]
    list [format %.4f [dict get $one radius_a]] [format %.4f [dict get $one radius_b]] \
        [format %.4f [dict get $two radius_a]] [format %.4f [dict get $two radius_b]]
} -result {0.9960 1.0020 1.0020 0.9960}

test no-kick {a ring that was never kicked fails} -body {
    ring::radius [lrepeat 32 0.0]
} -returnCodes error -match glob -result {ring: first state 0.0 V is below 10 mV*}

test short-record {three states fail} -body {
    ring::radius {0.4 -0.4 0.4}
} -returnCodes error -match glob -result {ring: expected at least 4 values*}

test garbled-state {a non-number fails} -body {
    ring::radius {0.4 -0.4 nan? 0.4}
} -returnCodes error -match glob -result {ring: value 2 is not a number*}

test unequal-paths {paths of unequal length fail} -body {
    ring::centre [decay 0.4 1.0 32] [decay 0.4 1.0 31]
} -returnCodes error -match glob -result {ring: paths have 32 and 31 states}


test radius-error-worse-path {the worse path sets the error, in either order} -body {
    list [format %.3f [ring::radius_error 0.996 1.002]] [format %.3f [ring::radius_error 1.002 0.996]]
} -result {0.400 0.400}

test radius-error-above-one {a radius above one counts as much as one below} -body {
    format %.3f [ring::radius_error 1.003 0.999]
} -result 0.300

test radius-error-bad-input {a missing radius fails} -body {
    ring::radius_error {} 0.998
} -returnCodes error -match glob -result {ring: radius  is not a positive number}

test core-figures {the core figures fit both paths and take the worse} -body {
    set figures [ring::core_figures [decay 0.4 0.998 32] [decay 0.4 0.995 32]]
    list [format %.4f [dict get $figures radius_a]] [format %.4f [dict get $figures radius_b]] \
        [format %.3f [dict get $figures radius_error_pct]]
} -result {0.9980 0.9950 0.500}

cleanupTests
