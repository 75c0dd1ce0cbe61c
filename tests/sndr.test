# SNDR measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl sndr.tcl]

# Sum of tones, each {amplitude frequency phase}, at 4 MS/s
proc tones {count list} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach tone $list {
            lassign $tone amplitude frequency phase
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $n / 4e6 + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Sixteen equal in-band tones whose power is that of the signal less the given SNDR
# They sit off the bin grid and at least 1.5 kHz from the signal near 1.004 MHz.
proc inBandNoise {signalAmplitude sndrDb} {
    set amplitude [expr {$signalAmplitude * sqrt(pow(10.0, -$sndrDb / 10.0) / 16.0)}]
    set list {}
    set j 0
    while {[llength $list] < 16} {
        set frequency [expr {993.13e3 + $j * 780.0}]
        if {abs($frequency - 1.004e6) > 1500.0} {
            lappend list [list $amplitude $frequency [expr {0.7 * $j}]]
        }
        incr j
    }
    return $list
}

puts "sndr.test: 65536-sample records, one transform each"

test known-sndr-55 {a tone with in-band tones 55 dB below returns 55 dB} -body {
    set list [linsert [inBandNoise 0.5 55.0] 0 {0.5 1.00390625e6 0.3}]
    set result [sndr::measure [tones 65536 $list]]
    list [expr {abs([dict get $result sndr_db] - 55.0) < 0.5}] \
        [expr {abs([dict get $result signal_hz] - 1.00390625e6) < 100}]
} -result {1 1}

test known-sndr-40-off-grid {a tone off the bin grid with in-band tones 40 dB below returns 40 dB} -body {
    set list [linsert [inBandNoise 0.3 40.0] 0 {0.3 1.0041e6 1.1}]
    set result [sndr::measure [tones 65536 $list]]
    expr {abs([dict get $result sndr_db] - 40.0) < 0.5}
} -result 1

test out-of-band-tone-ignored {a larger tone outside the band changes nothing} -body {
    set list [linsert [inBandNoise 0.2 50.0] 0 {0.2 1.00390625e6 0.3} {0.6 1.02e6 0.0}]
    set result [sndr::measure [tones 65536 $list]]
    list [expr {abs([dict get $result sndr_db] - 50.0) < 0.5}] \
        [expr {abs([dict get $result signal_hz] - 1.00390625e6) < 100}]
} -result {1 1}

test out-of-band-tone-not-signal {a tone outside the band alone is not taken as the signal} -body {
    set list [linsert [inBandNoise 0.01 0.0] 0 {0.5 0.985e6 0.0}]
    set result [sndr::measure [tones 65536 $list]]
    list [expr {[dict get $result sndr_db] < 0.0}] \
        [expr {abs([dict get $result signal_hz] - 1e6) <= 7812.5}]
} -result {1 1}

test ideal-modulator {an ideal modulator at -6 dBFS lies between 48 and 70 dB} -body {
    set bits [idealModulator [tones 65536 {{0.5 1.00390625e6 0.0}}]]
    set value [dict get [sndr::bitstream $bits] sndr_db]
    expr {$value > 48.0 && $value < 70.0}
} -result 1

test truncated-record {a record one sample short fails} -body {
    sndr::measure [lrange [tones 65536 {{0.5 1e6 0.0}}] 0 end-1]
} -returnCodes error -match glob -result {sndr: expected 65536 samples, got 65535}

test garbled-sample {a sample that is not a number fails} -body {
    set samples [tones 65536 {{0.5 1e6 0.0}}]
    lset samples 1000 0.1x
    sndr::measure $samples
} -returnCodes error -match glob -result {sndr: value 1000 is not a number*}

test garbled-bit {a decision other than +1 or -1 fails} -body {
    set bits [lrepeat 65536 1]
    lset bits 7 0
    sndr::bitstream $bits
} -returnCodes error -match glob -result {sndr: bit 7 is '0'*}

cleanupTests
