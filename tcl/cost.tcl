# Cost of an ngspice run from its log

namespace eval ::cost {}

# Read the analysis time and the time points that 'rusage all' printed
# Each line must be there exactly once, because a log of two runs would give the wrong cost.
proc ::cost::read {text} {
    set result {}
    foreach {name label} {
        analysis_s {Total analysis time (seconds)}
        points {Transient timepoints}
        rejected {Rejected timepoints}
    } {
        set pattern "^[regsub -all {[()]} $label {\\\0}] = (\\S+)\\s*$"
        set matches [regexp -all -inline -line $pattern $text]
        if {[llength $matches] != 2} {
            error "cost: the log has [expr {[llength $matches] / 2}] lines '$label', expected one"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value] || $value < 0} {
            error "cost: '$label' is '$value', not a count or a time"
        }
        dict set result $name $value
    }
    if {[dict get $result rejected] > [dict get $result points]} {
        error "cost: more rejected time points than time points"
    }
    return $result
}
