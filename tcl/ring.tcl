# Free-ringing resonator fit

namespace eval ::ring {}

# Fit v[k] = -r v[k-1] by least squares
proc ::ring::radius {states} {
    ::numbers::require ring $states 4
    if {abs([lindex $states 0]) < 0.01} {
        error "ring: first state [lindex $states 0] V is below 10 mV, no kick was seen"
    }
    set cross 0.0
    set power 0.0
    foreach previous [lrange $states 0 end-1] current [lrange $states 1 end] {
        set cross [expr {$cross + $previous * $current}]
        set power [expr {$power + $previous * $previous}]
    }
    return [expr {-$cross / $power}]
}

# Interleave A0 B0 A1 B1 and fit y[n] = a1 y[n-1] + a2 y[n-2]
proc ::ring::centre {statesA statesB} {
    if {[llength $statesA] != [llength $statesB]} {
        error "ring: paths have [llength $statesA] and [llength $statesB] states"
    }
    set stream {}
    foreach a $statesA b $statesB {
        lappend stream $a $b
    }

    # Solve the 2x2 normal equations
    set s11 0.0; set s12 0.0; set s22 0.0; set t1 0.0; set t2 0.0
    for {set n 2} {$n < [llength $stream]} {incr n} {
        set y [lindex $stream $n]
        set y1 [lindex $stream [expr {$n - 1}]]
        set y2 [lindex $stream [expr {$n - 2}]]
        set s11 [expr {$s11 + $y1 * $y1}]
        set s12 [expr {$s12 + $y1 * $y2}]
        set s22 [expr {$s22 + $y2 * $y2}]
        set t1 [expr {$t1 + $y * $y1}]
        set t2 [expr {$t2 + $y * $y2}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {$det <= 0.0} {
        error "ring: the interleaved states cannot be fitted"
    }
    set a1 [expr {($t1 * $s22 - $t2 * $s12) / $det}]
    set a2 [expr {($s11 * $t2 - $s12 * $t1) / $det}]

    # Pole angle of z^2 - a1 z - a2, as a share of the decision rate
    set discriminant [expr {$a1 * $a1 + 4.0 * $a2}]
    set pi [expr {acos(-1)}]
    if {$discriminant >= 0.0} {
        set angle [expr {$a1 >= 0.0 ? 0.0 : $pi}]
    } else {
        set angle [expr {atan2(sqrt(-$discriminant), $a1)}]
    }
    set frequency [expr {$angle / (2.0 * $pi)}]
    return [expr {100.0 * abs($frequency - 0.25) / 0.25}]
}

# All ring figures
proc ::ring::figures {statesA statesB} {
    return [dict create radius_a [radius $statesA] radius_b [radius $statesB] \
                centre_error_pct [centre $statesA $statesB]]
}

# Worse path's radius error |r - 1| in percent
proc ::ring::radius_error {radiusA radiusB} {
    foreach radius [list $radiusA $radiusB] {
        if {![string is double -strict $radius] || $radius <= 0.0} {
            error "ring: radius $radius is not a positive number"
        }
    }
    return [expr {100.0 * max(abs($radiusA - 1.0), abs($radiusB - 1.0))}]
}

# Figures of the drawn core's bench
proc ::ring::core_figures {statesA statesB} {
    set radiusA [radius $statesA]
    set radiusB [radius $statesB]
    return [dict create radius_a $radiusA radius_b $radiusB \
                radius_error_pct [radius_error $radiusA $radiusB] \
                centre_error_pct [centre $statesA $statesB]]
}
