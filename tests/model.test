# Real-number model tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl model.tcl]
source [file join $::root tcl blocks.tcl]

set ::folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
set ::ideal [dict create vfs 0.4 gain_db 1000 radius_a 1 radius_b 1 mismatch_pct 0 offset_mv 0 \
                 delay_ns 1 noise_uv 0 seed 1]

# Tone samples at instants 250 ns apart
proc toneInputs {count amplitude phaseDeg} {
    set instants {}
    for {set m 0} {$m < $count} {incr m} {
        lappend instants [expr {$m * 250e-9}]
    }
    return [model::tone $instants $amplitude 1.00390625e6 $phaseDeg]
}

puts "model.test: compiling and running the model in $::folder"

test ideal-matches-equations {ideal parameters give the loop equations' stream, decision for decision} -body {
    set inputs [toneInputs 4096 0.2 17.0]
    set bits [model::stream $::folder $::root $::ideal $inputs]
    set expected [idealModulator [lmap x $inputs {expr {$x / 0.4}}]]
    set differ 0
    foreach a $bits b $expected {
        if {$a != $b} { incr differ }
    }
    set differ
} -result 0

test magnitude-and-phase {a -6 dBFS tone demodulates to 0.5 with STF = -z^-1} -body {
    set inputs [toneInputs 1024 0.2 40.0]
    set bits [model::stream $::folder $::root $::ideal $inputs]
    set reference {}
    for {set m 101} {$m < 613} {incr m} {
        lappend reference [expr {-[lindex $inputs [expr {$m - 1}]] / 0.4}]
    }
    set compared [demod::compare [demod::bitstream [lrange $bits 101 612]] [demod::iq $reference]]
    list [expr {[dict get $compared error_db] < 0.05}] [expr {abs([dict get $compared phase_deg]) < 1.0}]
} -result {1 1}

test start-phase {starting on phi2 swaps which path makes decision 0} -body {
    set inputs [toneInputs 256 0.2 17.0]
    set unequal [dict merge $::ideal {radius_a 0.9}]
    set first [model::stream $::folder $::root $unequal $inputs 1]
    set second [model::stream $::folder $::root $unequal $inputs 2]
    expr {$first eq $second}
} -result 0

test leaky-paths-lose-sndr {a pole radius of 0.5 lowers the in-band SNDR} -body {
    source [file join $::root tcl sndr.tcl]
    set inputs [toneInputs 65536 0.2 0.0]
    set good [dict get [sndr::bitstream [model::stream $::folder $::root $::ideal $inputs]] sndr_db]
    set leaky [dict merge $::ideal {radius_a 0.5 radius_b 0.5}]
    set poor [dict get [sndr::bitstream [model::stream $::folder $::root $leaky $inputs]] sndr_db]
    expr {$good > 48.0 && $poor < $good - 10.0}
} -result 1

test gap-same-stream {a stream against itself has no gap} -body {
    set bits [model::stream $::folder $::root $::ideal [toneInputs 600 0.2 17.0]]
    dict get [model::gap $bits $bits 40] gap_db
} -result 0.0

test gap-inverted-stream {an inverted stream keeps its magnitude and turns by 180 degrees} -body {
    set bits [model::stream $::folder $::root $::ideal [toneInputs 600 0.2 17.0]]
    set inverted [lmap bit $bits {expr {-$bit}}]
    set gap [model::gap $bits $inverted 40]
    list [expr {[dict get $gap gap_db] < 1e-9}] [expr {abs(abs([dict get $gap phase_deg]) - 180.0) < 1e-6}]
} -result {1 1}

test gap-short-stream {a window past the end of a stream fails} -body {
    set bits [model::stream $::folder $::root $::ideal [toneInputs 600 0.2 17.0]]
    model::gap $bits [lrange $bits 0 500] 40
} -returnCodes error -match glob -result {model: the window ends at decision 551*}

test missing-parameter {a parameter set without radius_b fails} -body {
    model::stream $::folder $::root [dict remove $::ideal radius_b] {0.1 0.2}
} -returnCodes error -result {model: no value for radius_b}

test garbled-parameter {a parameter that is not a number fails} -body {
    model::stream $::folder $::root [dict merge $::ideal {gain_db 7x}] {0.1 0.2}
} -returnCodes error -result {model: gain_db is not a number: '7x'}

test garbled-input {an input sample that is not a number fails} -body {
    model::stream $::folder $::root $::ideal {0.1 nan0}
} -returnCodes error -match glob -result {model: input sample is not a number*}

test parameter-file-incomplete {the model itself stops on a file without a name} -body {
    file mkdir $::folder
    set path [file join $::folder partial.par]
    set handle [open $path w]
    puts $handle "vfs 0.4"
    close $handle
    set sources [list [file join $::root model mesring_model.sv] [file join $::root model model_bench.sv]]
    exec iverilog -g2012 -o [file join $::folder partial.vvp] {*}$sources
    catch {exec vvp -n [file join $::folder partial.vvp] +parameters=$path \
               +stimulus=[file join $::folder stimulus.txt] +decisions=[file join $::folder partial.txt]} message
    string match {*gives no gain_db*} $message
} -result 1

test agreement-with-itself {the ideal model agrees with its own stream from either first phase} -body {
    set inputs [toneInputs 600 0.2 17.0]
    set unequal [dict merge $::ideal {radius_a 0.97}]
    set results {}
    foreach kind {A B} start {1 2} {
        set kinds {}
        for {set m 0} {$m < 600} {incr m} {
            lappend kinds [expr {($m + $start) % 2 == 1 ? "A" : "B"}]
        }
        set bits [lrange [model::stream $::folder $::root $unequal $inputs $start] 0 end-1]
        lappend results [dict get [model::agreement $::folder $::root $unequal $kinds $inputs $bits 40] gap_db]
    }
    set results
} -result {0.0 0.0}

test agreement-wrong-phase {a stream taken from the other first phase disagrees} -body {
    set inputs [toneInputs 600 0.2 17.0]
    set unequal [dict merge $::ideal {radius_a 0.5}]
    set kinds [lrepeat 300 A B]
    set bits [model::stream $::folder $::root $unequal $inputs 2]
    set result [model::agreement $::folder $::root $unequal $kinds $inputs $bits 40]
    expr {[dict get $result gap_db] > 1.0 && abs([dict get $result phase_deg]) > 10.0}
} -result 1

test agreement-bad-kind {an instant of unknown kind fails} -body {
    model::agreement $::folder $::root $::ideal {C A} {0.1 0.2} {1} 0
} -returnCodes error -result {model: instant 0 is of kind 'C', not A or B}

# Divider deck that prints its output after a transient of the given length
proc dividerDeck {top bottom seconds} {
    return "divider\nV1 a 0 1\nR1 a b $top\nR2 b 0 $bottom\nC1 b 0 1p\n.control\ntran 1n $seconds\nlet value = v(b)\[length(v(b)) - 1\]\necho \"value = \$&value\"\n.endc\n.end"
}

puts "model.test: block benches side by side in $::folder"

test blocks-side-by-side {two decks started together each give their own answer} -body {
    set first [blocks::start [file join $::folder one] one [dividerDeck 3k 1k 1u]]
    set second [blocks::start [file join $::folder two] two [dividerDeck 1k 3k 1u]]
    list [dict get [blocks::figures [blocks::finish $second] value] value] \
        [dict get [blocks::figures [blocks::finish $first] value] value]
} -result {0.75 0.25}

test blocks-failed-deck {a deck that ngspice rejects fails when it is waited for} -body {
    set started [blocks::start [file join $::folder broken] broken \
                     "broken\nV1 a 0 1\nM1 a a 0 0 nomodel\n.control\nop\n.endc\n.end"]
    blocks::finish $started
} -returnCodes error -match glob -result {blocks: ngspice * on broken*}

test blocks-stop {a stopped deck ends at once and leaves no figure} -body {
    set started [blocks::start [file join $::folder long] long [dividerDeck 3k 1k 10]]
    set process [pid [lindex $started 0]]
    set begun [clock milliseconds]
    blocks::stop $started
    list [expr {[clock milliseconds] - $begun < 5000}] [file exists /proc/$process] \
        [catch {blocks::figures [blocks::slurp [file join $::folder long long.log]] value}]
} -result {1 0 1}

file delete -force $::folder
cleanupTests
