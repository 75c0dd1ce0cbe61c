# Test support

set ::root [file dirname [file dirname [file normalize [info script]]]]
foreach name {numbers wrdata demod stream ring match loop settle testmode supply tables} {
    source [file join $::root tcl $name.tcl]
}

# Ideal two-path modulator: y[n] = -x[n-1] + e[n] + e[n-2], full scale 1
proc idealModulator {inputs} {
    set state {0.0 0.0}
    set decision {1 1}
    set previous 0.0
    set bits {}
    set n 0
    foreach x $inputs {
        set path [expr {$n % 2}]
        set v [expr {-[lindex $state $path] - $previous + [lindex $decision $path]}]
        set y [expr {$v > 0 ? 1 : -1}]
        lset state $path $v
        lset decision $path $y
        lappend bits $y
        set previous $x
        incr n
    }
    return $bits
}

# Tone samples at the bench frequency, fs/4 + fs/1024
proc toneSamples {count amplitude phaseDeg {offset 0}} {
    set pi [expr {acos(-1)}]
    set omega [expr {2.0 * $pi * (0.25 + 1.0 / 1024)}]
    set phase [expr {$phaseDeg * $pi / 180.0}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$amplitude * cos($omega * ($n + $offset) + $phase)}]
    }
    return $samples
}

# Reference aligned by STF = -z^-1
proc stfReference {inputs first count} {
    set reference {}
    for {set n $first} {$n < $first + $count} {incr n} {
        lappend reference [expr {-[lindex $inputs [expr {$n - 1}]]}]
    }
    return $reference
}
