# Digital I/Q demodulator

namespace eval ::demod {
    variable length 512
    variable section 256
}

# Triangular weight of sample j: the last output of two cascaded 256-sample sums
proc ::demod::weight {j} {
    variable length
    variable section
    set first [expr {max($section, $j)}]
    set last [expr {min($length - 1, $j + $section - 1)}]
    return [expr {max(0, $last - $first + 1)}]
}

# Check a record of samples
proc ::demod::check {samples} {
    variable length
    ::numbers::record demod $samples $length
}

# Demodulate real samples: I from 1 0 -1 0, Q from 0 1 0 -1
proc ::demod::iq {samples} {
    check $samples

    set sumI 0.0
    set sumQ 0.0
    set weightI 0
    set weightQ 0
    set j 0
    foreach value $samples {
        set w [weight $j]
        switch [expr {$j % 4}] {
            0 { set sumI [expr {$sumI + $w * $value}]; incr weightI $w }
            1 { set sumQ [expr {$sumQ + $w * $value}]; incr weightQ $w }
            2 { set sumI [expr {$sumI - $w * $value}]; incr weightI $w }
            3 { set sumQ [expr {$sumQ - $w * $value}]; incr weightQ $w }
        }
        incr j
    }

    # Normalise so that a tone at fs/4 returns its amplitude
    set i [expr {$sumI / $weightI}]
    set q [expr {$sumQ / $weightQ}]
    set magnitude [expr {hypot($i, $q)}]
    set phase [expr {atan2(-$q, $i) * 180.0 / acos(-1)}]
    return [dict create i $i q $q magnitude $magnitude phase $phase]
}

# Demodulate a +1/-1 bitstream
proc ::demod::bitstream {bits} {
    ::numbers::bits demod $bits
    return [iq $bits]
}

# Compare a stream's result with its reference's
proc ::demod::compare {result reference} {
    foreach key {i q magnitude} {
        if {[dict get $reference $key] == 0.0} {
            error "demod: reference $key is zero"
        }
    }
    set ratio [expr {[dict get $result magnitude] / [dict get $reference magnitude]}]
    set magnitudeDb [expr {20.0 * log10($ratio)}]

    # Worst of the two components alone
    set componentDb 0.0
    foreach key {i q} {
        set value [expr {abs([dict get $result $key]) / abs([dict get $reference $key])}]
        if {$value == 0.0} {
            error "demod: component $key of the stream is zero"
        }
        set db [expr {abs(20.0 * log10($value))}]
        set componentDb [expr {max($componentDb, $db)}]
    }

    set phase [expr {[dict get $result phase] - [dict get $reference phase]}]
    set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
    return [dict create error_db [expr {abs($magnitudeDb)}] signed_db $magnitudeDb \
                component_db $componentDb phase_deg $phase]
}
