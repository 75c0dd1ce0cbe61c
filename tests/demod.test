# Demodulator tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test weight-shape {triangle of two 256-sample sums} -body {
    set total 0
    for {set j 0} {$j < 512} {incr j} {
        incr total [demod::weight $j]
    }
    list $total [demod::weight 0] [demod::weight 1] [demod::weight 256] [demod::weight 511]
} -result {65536 0 1 256 1}

test tone-known-answer {an fs/4 tone returns its amplitude, I and Q} -body {
    set samples {}
    for {set n 0} {$n < 512} {incr n} {
        lappend samples [expr {0.3 * cos(acos(-1) / 2 * $n + acos(-1) / 6)}]
    }
    set result [demod::iq $samples]
    list [near [dict get $result magnitude] 0.3 1e-12] \
        [near [dict get $result i] [expr {0.3 * cos(acos(-1) / 6)}] 1e-12] \
        [near [dict get $result q] [expr {-0.3 * sin(acos(-1) / 6)}] 1e-12] \
        [near [dict get $result phase] 30.0 1e-9]
} -result {1 1 1 1}

test bitstream-known-amplitude {an ideal modulator stream of an fs/4 tone returns 0.5} -body {
    set inputs {}
    for {set n 0} {$n < 544} {incr n} {
        lappend inputs [expr {0.5 * cos(acos(-1) / 2 * $n + 0.7)}]
    }
    set bits [lrange [idealModulator $inputs] 32 end]
    set magnitude [dict get [demod::bitstream $bits] magnitude]
    near $magnitude 0.5 0.005
} -result 1

test swapped-references {I and Q land on their own outputs} -body {
    set samples {}
    for {set n 0} {$n < 512} {incr n} {
        lappend samples [expr {cos(acos(-1) / 2 * $n + acos(-1) / 6)}]
    }
    set result [demod::iq $samples]
    list [expr {[dict get $result i] > 0.8}] [expr {[dict get $result q] < -0.4}] \
        [expr {[dict get $result q] > -0.6}]
} -result {1 1 1}

test shifted-reference {a one-sample shift rotates I and Q by 90 degrees} -body {
    set samples {}
    for {set n 0} {$n < 513} {incr n} {
        lappend samples [expr {cos(acos(-1) / 2 * $n + acos(-1) / 6)}]
    }
    set plain [demod::iq [lrange $samples 0 511]]
    set shifted [demod::iq [lrange $samples 1 512]]
    list [near [dict get $shifted i] [dict get $plain q] 1e-12] \
        [near [dict get $shifted q] [expr {-[dict get $plain i]}] 1e-12] \
        [expr {abs([dict get $shifted i] - [dict get $plain i]) > 0.1}]
} -result {1 1 1}

test truncated-stream {511 bits fail} -body {
    demod::bitstream [lrepeat 511 1]
} -returnCodes error -match glob -result {demod: expected 512 samples, got 511}

test empty-stream {no bits fail} -body {
    demod::bitstream {}
} -returnCodes error -match glob -result {demod: expected 512*}

test garbled-bit {a bit that is not +1 or -1 fails} -body {
    demod::bitstream [lreplace [lrepeat 512 1] 100 100 0]
} -returnCodes error -result {demod: bit 100 is '0', expected 1 or -1}

test garbled-sample {a non-number fails} -body {
    demod::iq [lreplace [lrepeat 512 0.5] 7 7 x]
} -returnCodes error -result {demod: value 7 is not a number: 'x'}

test sixteen-phases {an ideal modulator stays within 0.05 dB over 16 tone phases} -body {
    set worst 0.0
    set lowest 1e9
    set highest -1e9
    for {set k 0} {$k < 16} {incr k} {
        set inputs [toneSamples 544 0.5 [expr {22.5 * $k}]]
        set bits [lrange [idealModulator $inputs] 32 end]
        set reference [stfReference $inputs 32 512]
        set compared [demod::compare [demod::bitstream $bits] [demod::iq $reference]]
        set signed [dict get $compared signed_db]
        set worst [expr {max($worst, abs($signed))}]
        set lowest [expr {min($lowest, $signed)}]
        set highest [expr {max($highest, $signed)}]
    }
    list [expr {$worst < 0.05}] [expr {$highest - $lowest < 0.05}]
} -result {1 1}

test delayed-path-moves-phase {DOUTA one update late keeps the magnitude and moves the phase} -body {
    set inputs [toneSamples 546 0.5 45]
    set bits [idealModulator $inputs]
    set late [lrange $bits 0 1]
    for {set n 2} {$n < 546} {incr n} {
        lappend late [lindex $bits [expr {$n % 2 == 0 ? $n - 2 : $n}]]
    }
    set reference [demod::iq [stfReference $inputs 34 512]]
    set plain [demod::compare [demod::bitstream [lrange $bits 34 end]] $reference]
    set moved [demod::compare [demod::bitstream [lrange $late 34 end]] $reference]
    list [expr {abs([dict get $plain phase_deg]) < 1.0}] \
        [expr {abs([dict get $moved phase_deg]) > 20.0}] \
        [expr {[dict get $moved error_db] < 0.5}]
} -result {1 1 1}

test compare-factor-two {twice the reference reads 6.02 dB either way} -body {
    set reference [dict create i 0.3 q -0.4 magnitude 0.5 phase 53.13]
    set double [dict create i 0.6 q -0.8 magnitude 1.0 phase 53.13]
    set high [demod::compare $double $reference]
    set low [demod::compare $reference $double]
    list [near [dict get $high error_db] 6.0206 1e-3] [near [dict get $low error_db] 6.0206 1e-3] \
        [near [dict get $high signed_db] 6.0206 1e-3] [near [dict get $low signed_db] -6.0206 1e-3]
} -result {1 1 1 1}

test compare-worst-component {the worse component is reported in either order} -body {
    set reference [dict create i 0.3 q -0.4 magnitude 0.5 phase 0.0]
    set iLow [dict create i 0.15 q -0.4 magnitude 0.427 phase 0.0]
    set qLow [dict create i 0.3 q -0.2 magnitude 0.361 phase 0.0]
    list [near [dict get [demod::compare $iLow $reference] component_db] 6.0206 1e-3] \
        [near [dict get [demod::compare $qLow $reference] component_db] 6.0206 1e-3]
} -result {1 1}

test compare-phase-wrap {phase error wraps into +/-180 degrees with its sign} -body {
    set reference [dict create i 1.0 q -1.0 magnitude 1.414 phase 170.0]
    set result [dict create i 1.0 q -1.0 magnitude 1.414 phase -170.0]
    list [near [dict get [demod::compare $result $reference] phase_deg] 20.0 1e-9] \
        [near [dict get [demod::compare $reference $result] phase_deg] -20.0 1e-9]
} -result {1 1}

cleanupTests
