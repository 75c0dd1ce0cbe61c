# Closed-loop polarity tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# One path, v[k] = -v[k-1] - sign x[k] + vfs y[k-1], as bench rows of states and decision levels
proc pathRows {inputs sign start} {
    set v $start
    set y [expr {$v > 0 ? 1 : -1}]
    set states {}
    set levels {}
    foreach x $inputs {
        set v [expr {-$v - $sign * $x + 0.4 * $y}]
        set y [expr {$v > 0 ? 1 : -1}]
        lappend states $v
        lappend levels [expr {$y > 0 ? 1.2 : 0.0}]
    }
    return [list $states $levels]
}

# Ten updates at VCM, then ten of the fs/4 square wave, both paths alike apart from their start
proc benchColumns {amplitude sign {startA 0.001} {startB -0.002}} {
    set idle [lrepeat 10 0.0]
    set square {}
    for {set k 0} {$k < 10} {incr k} {
        lappend square [expr {$k % 2 ? -$amplitude : $amplitude}]
    }
    lassign [pathRows $idle $sign $startA] idleStatesA idleLevelsA
    lassign [pathRows $idle $sign $startB] idleStatesB idleLevelsB
    lassign [pathRows $square $sign $startA] toneStatesA toneLevelsA
    lassign [pathRows $square $sign $startB] toneStatesB toneLevelsB
    set inputs [concat $idle $square]
    return [list [concat [lrepeat 10 0] [lrepeat 10 1]] $inputs $inputs \
                [concat $idleStatesA $toneStatesA] [concat $idleStatesB $toneStatesB] \
                [concat $idleLevelsA $toneLevelsA] [concat $idleLevelsB $toneLevelsB] \
                [lrepeat 20 1.2]]
}

test demodulated-known {seven decisions against the input's sign and three with it read -0.4} -body {
    set columns [benchColumns 0.1 1]
    set inputs [lindex $columns 1]
    set levelsA [lrange [lindex $columns 5] 0 9]
    set levelsB $levelsA
    for {set k 10} {$k < 20} {incr k} {
        set against [expr {[lindex $inputs $k] < 0}]
        if {$k >= 17} {
            set against [expr {!$against}]
        }
        lappend levelsA [expr {$against ? 1.2 : 0.0}]
        lappend levelsB [expr {$against ? 0.0 : 1.2}]
    }
    set figures [loop::figures {*}[lreplace $columns 5 6 $levelsA $levelsB]]
    list [format %.2f [dict get $figures loop_mean_ya]] [format %.2f [dict get $figures loop_mean_yb]]
} -result {-0.40 0.40}

test right-polarity {an ideal loop with 0.1 V at fs/4 on a 0.4 V full scale reads -0.2 and -0.4} -body {
    set figures [loop::figures {*}[benchColumns 0.1 1]]
    list [format %.2f [dict get $figures loop_mean_ya]] [format %.2f [dict get $figures loop_mean_yb]] \
        [expr {[dict get $figures loop_state_max_v] < 0.41}]
} -result {-0.20 -0.40 1}

test segment-printed {segments as ngspice prints them read as 0 and 1} -body {
    set columns [benchColumns 0.1 1]
    set printed [concat [lrepeat 10 0.0000000000e+00] [lrepeat 10 1.0000000000e+00]]
    set figures [loop::figures {*}[lreplace $columns 0 0 $printed]]
    format %.2f [dict get $figures loop_mean_ya]
} -result -0.20

test segment-unknown {a third segment fails} -body {
    set columns [benchColumns 0.1 1]
    loop::figures {*}[lreplace $columns 0 0 [lreplace [lindex $columns 0] 19 19 2.0]]
} -returnCodes error -result {loop: unknown segment '2.0'}

test input-inverted {an input branch of the wrong sign reads positive} -body {
    set figures [loop::figures {*}[benchColumns 0.1 -1]]
    expr {[dict get $figures loop_mean_ya] > 0.1 && [dict get $figures loop_mean_yb] > 0.1}
} -result 1

test state-worst-both-orders {the larger state wins from either path} -body {
    set columns [benchColumns 0.1 1]
    set small [lrepeat 20 0.1]
    set large [lreplace $small 3 3 -0.55]
    set first [loop::figures {*}[lreplace $columns 3 4 $large $small]]
    set second [loop::figures {*}[lreplace $columns 3 4 $small $large]]
    list [dict get $first loop_state_max_v] [dict get $second loop_state_max_v]
} -result {0.55 0.55}

test tone-state-ignored {a state of the fs/4 run does not count in the idle maximum} -body {
    set columns [benchColumns 0.1 1]
    set states [lreplace [lrepeat 20 0.1] 15 15 0.9]
    dict get [loop::figures {*}[lreplace $columns 3 4 $states $states]] loop_state_max_v
} -result 0.1

test level-undefined {a decision level at half the supply fails} -body {
    set columns [benchColumns 0.1 1]
    loop::figures {*}[lreplace $columns 5 5 [lreplace [lindex $columns 5] 12 12 0.6]]
} -returnCodes error -match glob -result {loop: decision level 0.6 V is not a logic level*}

test input-missing {a square wave that never reached the input fails} -body {
    set columns [benchColumns 0.1 1]
    loop::figures {*}[lreplace $columns 1 2 [lrepeat 20 0.0] [lrepeat 20 0.0]]
} -returnCodes error -match glob -result {loop: sampled input * is below 10 mV*}

test segment-missing {rows of the idle run alone fail} -body {
    set columns [benchColumns 0.1 1]
    set idleOnly {}
    foreach column $columns {
        lappend idleOnly [lrange $column 0 9]
    }
    loop::figures {*}$idleOnly
} -returnCodes error -match glob -result {loop: 10 updates with the input at VCM and 0 in the fs/4 run*}

test column-short {a short column fails} -body {
    set columns [benchColumns 0.1 1]
    loop::figures {*}[lreplace $columns 4 4 [lrange [lindex $columns 4] 0 end-1]]
} -returnCodes error -match glob -result {loop: columns differ in length*}

test garbled-state {a non-number fails} -body {
    set columns [benchColumns 0.1 1]
    loop::figures {*}[lreplace $columns 3 3 [lreplace [lindex $columns 3] 2 2 nan?]]
} -returnCodes error -match glob -result {loop: value 2 is not a number*}

cleanupTests
