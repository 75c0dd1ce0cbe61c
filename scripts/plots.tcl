# Datasheet plots
# Generates the datasheet's PNG plots in doc/ with gnuplot, from the model and from bench runs.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {numbers wrdata ring demod sndr model} {
    source [file join $root tcl $name.tcl]
}

# Run folders, by default those of the last sign-off
# model holds model_sampled/model.par from the model bench, ring_* hold ring.txt, ota holds loop_diff_1..3 of OTA A.
set runs [file join $root build signoff mesring spec]
set folders [dict create \
    model        [file join $runs model tt] \
    ring_tt      [file join $runs ring tt] \
    ring_ss_cold [file join $runs ring ss_cold] \
    ring_ff_hot  [file join $runs ring ff_hot] \
    ota          [file join $runs ota tt a]]

set work [file join $root build plots]
set docs [file join $root doc]
set size "640,400"

# Stop with a message and a failing status
proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Take the folders given on the command line, each as name=folder
foreach argument $argv {
    if {![regexp {^([a-z_]+)=(.+)$} $argument -> name folder] || ![dict exists $folders $name]} {
        puts stderr "usage: tclsh scripts/plots.tcl ?name=folder ...? with name one of: [dict keys $folders]"
        exit 2
    }
    dict set folders $name $folder
}
dict for {name folder} $folders {
    if {![file isdirectory $folder]} {
        fail "$name: no folder $folder"
    }
}
file mkdir $work

# Write rows of numbers for gnuplot
proc writeData {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# Run one gnuplot script into a PNG in doc/
proc plot {name commands} {
    global work docs size
    set script [file join $work $name.gp]
    set image [file join $docs $name.png]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size $size font 'Sans,9'"
    puts $handle "set output '$image'"
    puts $handle $commands
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        fail "gnuplot wrote no $image"
    }
    puts "plots: wrote doc/$name.png"
}

# Read the model's parameters from a model bench run
proc modelValues {folder} {
    set path [file join $folder model_sampled model.par]
    if {![file readable $path]} {
        fail "model: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            fail "model: $path has a garbled line '$line'"
        }
        dict set values {*}$line
    }
    foreach name $::model::names {
        if {![dict exists $values $name]} {
            fail "model: $path has no $name"
        }
    }
    return $values
}

# Read one .ac listing of the OTA bench: frequency, loop gain in dB, frequency, phase in deg
proc loopData {path} {
    if {![file readable $path]} {
        fail "ota: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    set row 0
    foreach line $lines {
        incr row
        if {[catch {::numbers::require ota $line 4}] || [llength $line] != 4} {
            fail "ota: $path line $row is not four numbers"
        }
        lassign $line frequency gain again phase
        if {$frequency != $again || $frequency <= 0} {
            fail "ota: $path line $row has frequencies $frequency and $again"
        }
        lappend rows [list $frequency $gain $phase]
    }
    if {[llength $rows] < 20} {
        fail "ota: $path holds only [llength $rows] rows"
    }
    return $rows
}

# Read every input before drawing, so that a bad one leaves doc/ untouched
set values [modelValues [dict get $folders model]]
set ringStates [dict create]
foreach corner {tt ss_cold ff_hot} {
    set path [file join [dict get $folders ring_$corner] ring.txt]
    if {[catch {
        set ringData [wrdata::read $path]
        set states [list [wrdata::column $ringData ring_a] [wrdata::column $ringData ring_b]]
        set radii [lmap column $states {ring::radius $column}]
    } message]} {
        fail $message
    }
    dict set ringStates $corner [list {*}$states {*}$radii]
}
set states {1 holding 2 integrating 3 clear}
set loops [dict create]
dict for {state label} $states {
    dict set loops $state [loopData [file join [dict get $folders ota] loop_diff_$state]]
}

# Model spectrum of a -6 dBFS tone
set vfs [dict get $values vfs]
set instants {}
for {set m 0} {$m < $::sndr::length} {incr m} {
    lappend instants [expr {$m * 250e-9}]
}
puts "plots: model, $::sndr::length decisions of a -6 dBFS tone"
if {[catch {model::stream [file join $work model] $root $values \
                [model::tone $instants [expr {$vfs / 2.0}] 1.00390625e6 0.0]} bits]} {
    fail $bits
}
if {[catch {sndr::bitstream $bits} result]} {
    fail $result
}
set sndrDb [dict get $result sndr_db]
puts [format "plots: model sndr_db = %.2f" $sndrDb]

# Scale the windowed power so that a full-scale tone reads 0 dBFS
set power [sndr::spectrum $bits]
set resolution [expr {$::sndr::rate / $::sndr::length}]
set fullScale [expr {pow($::sndr::length * [lindex $::sndr::coefficients 0] / 2.0, 2)}]
set rows {}
set low [expr {int(0.9e6 / $resolution)}]
set high [expr {int(1.1e6 / $resolution)}]
for {set k $low} {$k <= $high} {incr k} {
    set level [expr {10.0 * log10(max([lindex $power $k], 1e-30) / $fullScale)}]
    lappend rows [list [expr {$k * $resolution / 1e6}] $level]
}
set data [writeData model_spectrum.dat $rows]
set bandLow [expr {($::sndr::centre - $::sndr::halfBand) / 1e6}]
set bandHigh [expr {($::sndr::centre + $::sndr::halfBand) / 1e6}]
plot model_spectrum [string map [list @data@ $data @low@ $bandLow @high@ $bandHigh \
        @sndr@ [format %.1f $sndrDb]] {
set title "Model output, -6 dBFS at 1.00390625 MHz, SNDR @sndr@ dB in band"
set xlabel "Frequency (MHz)"
set ylabel "Power (dBFS, Blackman-Harris window)"
set xrange [0.9:1.1]
set yrange [-160:0]
set grid
set object 1 rect from @low@, graph 0 to @high@, graph 1 fillcolor rgb "#d8e8ff" fillstyle solid noborder behind
set label 1 "band 1 MHz +/- 7.8 kHz" at @high@, graph 0.92 offset 1,0
plot '@data@' using 1:2 with lines linecolor rgb "#1f4e9a" notitle
}]

# Demodulated magnitude against input level
# The model starts on path A so that the 512-sample window after the 32-sample run-in begins with an
# A decision, as in the modulator bench.
set runIn 32
set levels {-40 -30 -20 -14 -10 -6 -3 -1 0}
set rows {}
foreach level $levels {
    set amplitude [expr {$vfs * pow(10.0, $level / 20.0)}]
    set count [expr {$runIn + $::demod::length}]
    set inputs [model::tone [lrange $instants 0 [expr {$count - 1}]] $amplitude 1.00390625e6 30.0]
    if {[catch {model::stream [file join $work level] $root $values $inputs 2} levelBits]} {
        fail $levelBits
    }
    set last [expr {$count - 1}]
    set measured [demod::bitstream [lrange $levelBits $runIn $last]]
    set reference [demod::iq [lmap x [lrange $inputs [expr {$runIn - 1}] [expr {$last - 1}]] \
                                  {expr {-$x / $vfs}}]]
    set compared [demod::compare $measured $reference]
    set magnitudeDb [expr {20.0 * log10([dict get $measured magnitude])}]
    set referenceDb [expr {20.0 * log10([dict get $reference magnitude])}]
    puts [format "plots: model at %g dBFS demodulates to %.3f dBFS, error %.3f dB" \
              $level $magnitudeDb [dict get $compared signed_db]]
    lappend rows [list $level $magnitudeDb [dict get $compared signed_db] $referenceDb]
}
set data [writeData model_level.dat $rows]
plot model_level [string map [list @data@ $data] {
set title "Model, demodulated magnitude at 1.00390625 MHz (512 samples after 32)"
set xlabel "Input level (dBFS)"
set ylabel "Demodulated magnitude (dBFS)"
set y2label "Error against the sampled input (dB)"
set xrange [-42:2]
set yrange [-45:5]
set y2range [-1:1]
set ytics nomirror
set y2tics
set grid
set key bottom right
plot '@data@' using 1:2 with linespoints pointtype 7 linecolor rgb "#1f4e9a" title "magnitude", \
     '@data@' using 1:4 with lines dashtype 2 linecolor rgb "#808080" title "sampled input, same demodulator", \
     '@data@' using 1:3 axes x1y2 with linespoints pointtype 5 linecolor rgb "#c0392b" title "error (right)"
}]

# Free-ringing decay of each path
set series {}
set index 0
foreach corner {tt ss_cold ff_hot} {
    lassign [dict get $ringStates $corner] statesA statesB radiusA radiusB
    puts [format "plots: ring at %s, radius %.5f / %.5f" $corner $radiusA $radiusB]
    set rows {}
    set k 0
    foreach a $statesA b $statesB {
        lappend rows [list $k [expr {abs($a)}] [expr {abs($b)}]]
        incr k
    }
    set data [writeData ring_$corner.dat $rows]
    lappend series [list $corner $data $radiusA $radiusB [expr {abs([lindex $statesA 0])}]]
}
set colours {tt "#1f4e9a" ss_cold "#2e8b57" ff_hot "#c0392b"}
set commands {}
foreach entry $series {
    lassign $entry corner data radiusA radiusB first
    set colour [dict get $colours $corner]
    lappend commands [format {'%s' using 1:2 with linespoints pointtype 7 pointsize 0.6 linecolor rgb "%s" title "%s A, r = %.5f"} \
                          $data $colour [string map {_ " "} $corner] $radiusA]
    lappend commands [format {'%s' using 1:3 with linespoints pointtype 6 pointsize 0.9 linecolor rgb "%s" title "%s B, r = %.5f"} \
                          $data $colour [string map {_ " "} $corner] $radiusB]
}
set first [lindex $series 0 4]
lappend commands [format {%g * 0.995**x with lines dashtype 2 linecolor rgb "#808080" title "r = 0.995 limit"} $first]
set plotLine [join $commands ", \\\n     "]
plot ring_decay "set title \"Free ringing, loop open, one kick (extracted core)\"
set xlabel \"Update of the path\"
set ylabel \"|v| (V differential)\"
set xrange \[0:32\]
set grid
set key bottom left
plot $plotLine
"

# OTA loop gain and phase in the three states
set commands {}
set colours {1 "#1f4e9a" 2 "#2e8b57" 3 "#c0392b"}
dict for {state label} $states {
    set rows [dict get $loops $state]
    set data [writeData ota_loop_$state.dat $rows]
    set colour [dict get $colours $state]
    lappend commands [format {'%s' using 1:2 with lines linecolor rgb "%s" title "%s, gain"} $data $colour $label]
    lappend commands [format {'%s' using 1:3 axes x1y2 with lines dashtype 2 linecolor rgb "%s" title "%s, phase"} $data $colour $label]
    puts "plots: ota loop in the $label state, [llength $rows] points"
}
set plotLine [join $commands ", \\\n     "]
plot ota_loop "set title \"OTA A differential loop gain (solid) and phase (dashed), tt (extracted)\"
set xlabel \"Frequency (Hz)\"
set ylabel \"Loop gain (dB)\"
set y2label \"Loop phase (deg)\"
set logscale x
set format x \"10^{%L}\"
set xrange \[10:1e10\]
set yrange \[-60:100\]
set y2range \[-270:30\]
set ytics nomirror
set y2tics 45
set grid
set key bottom left font ',8'
plot $plotLine
"

puts "plots: done, data in build/plots"
