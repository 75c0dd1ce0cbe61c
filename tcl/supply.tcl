# Supply power from a source current

namespace eval ::supply {}

# Mean power drawn from a supply over a window, in uW
# ngspice gives a source that delivers current a negative branch current, so the sign is turned.
proc ::supply::power {times currents start end volts} {
    ::numbers::require supply $times 2
    ::numbers::require supply $currents 2
    if {[llength $times] != [llength $currents]} {
        error "supply: [llength $currents] currents for [llength $times] times"
    }
    if {$end <= $start} {
        error "supply: window ends at $end s, before it starts at $start s"
    }
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error "supply: window $start to $end s is outside the record"
    }

    # Integrate the charge by trapezoids, cutting the ends at the window
    set charge 0.0
    set t0 [lindex $times 0]
    set i0 [lindex $currents 0]
    foreach t1 [lrange $times 1 end] i1 [lrange $currents 1 end] {
        set low [expr {max($t0, $start)}]
        set high [expr {min($t1, $end)}]
        if {$high > $low && $t1 > $t0} {
            set slope [expr {($i1 - $i0) / ($t1 - $t0)}]
            set iLow [expr {$i0 + $slope * ($low - $t0)}]
            set iHigh [expr {$i0 + $slope * ($high - $t0)}]
            set charge [expr {$charge + 0.5 * ($iLow + $iHigh) * ($high - $low)}]
        }
        set t0 $t1
        set i0 $i1
    }
    return [expr {-$charge / ($end - $start) * $volts * 1e6}]
}
