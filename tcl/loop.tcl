# Closed-loop polarity

namespace eval ::loop {}

# Decision from a comparator output level, +1 above 70% of the supply, -1 below 30%
proc ::loop::decision {level supply} {
    if {$level > 0.7 * $supply} {
        return 1
    }
    if {$level < 0.3 * $supply} {
        return -1
    }
    error "loop: decision level $level V is not a logic level of a $supply V supply"
}

# Largest state of either path in the run with the input at VCM (segment 0), and the mean
# decision of each path demodulated by the sign of its input in the fs/4 run (segment 1)
proc ::loop::figures {segments inputsA inputsB statesA statesB levelsA levelsB supplies} {
    set columns [list $segments $inputsA $inputsB $statesA $statesB $levelsA $levelsB $supplies]
    foreach column $columns {
        ::numbers::require loop $column
        if {[llength $column] != [llength $segments]} {
            error "loop: columns differ in length ([llength $column] and [llength $segments])"
        }
    }

    set stateMax 0.0
    set idle 0
    set tone 0
    set sumA 0.0
    set sumB 0.0
    foreach segment $segments xa $inputsA xb $inputsB va $statesA vb $statesB \
        da $levelsA db $levelsB supply $supplies {
        set ya [decision $da $supply]
        set yb [decision $db $supply]
        switch -- [expr {$segment == 0 ? 0 : $segment == 1 ? 1 : $segment}] {
            0 {
                set stateMax [expr {max($stateMax, abs($va), abs($vb))}]
                incr idle
            }
            1 {
                if {abs($xa) < 0.01 || abs($xb) < 0.01} {
                    error "loop: sampled input $xa V, $xb V is below 10 mV in the fs/4 run"
                }
                set sumA [expr {$sumA + ($xa > 0 ? $ya : -$ya)}]
                set sumB [expr {$sumB + ($xb > 0 ? $yb : -$yb)}]
                incr tone
            }
            default {
                error "loop: unknown segment '$segment'"
            }
        }
    }
    if {$idle == 0 || $tone == 0} {
        error "loop: $idle updates with the input at VCM and $tone in the fs/4 run, need both"
    }
    return [dict create loop_state_max_v $stateMax \
                loop_mean_ya [expr {$sumA / $tone}] loop_mean_yb [expr {$sumB / $tone}]]
}
