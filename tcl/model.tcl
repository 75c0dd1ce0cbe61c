# Real-number model runs

namespace eval ::model {
    variable names {vfs gain_db radius_a radius_b mismatch_pct offset_mv delay_ns noise_uv seed}
}

# Write the model's parameter file, every name a number
proc ::model::parameters {path values} {
    variable names
    set lines {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model: no value for $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            error "model: $name is not a number: '$value'"
        }
        lappend lines "$name $value"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Input of a tone at each instant, differential volts
proc ::model::tone {instants amplitude frequency phaseDeg} {
    set pi [expr {acos(-1)}]
    set samples {}
    foreach t $instants {
        lappend samples [expr {$amplitude * sin(2.0 * $pi * $frequency * $t + $phaseDeg * $pi / 180.0)}]
    }
    return $samples
}

# Run the model on one input sample per sampling instant and return its decisions
# Decision m is made at instant m. start is 1 when instant 0 ends phi1 (path B decides there) and 2
# when it ends phi2.
proc ::model::stream {folder root values inputs {start 1}} {
    file mkdir $folder
    set parameterFile [file join $folder model.par]
    set stimulusFile [file join $folder stimulus.txt]
    set decisionFile [file join $folder decisions.txt]
    set binary [file join $folder model.vvp]
    parameters $parameterFile $values

    set handle [open $stimulusFile w]
    foreach value $inputs {
        if {![string is double -strict $value]} {
            error "model: input sample is not a number: '$value'"
        }
        puts $handle [format %.9g $value]
    }
    close $handle

    # Compile and run
    set sources [list [file join $root model mesring_model.sv] [file join $root model model_bench.sv]]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    set log [file join $folder model.log]
    if {[catch {exec vvp -n $binary +parameters=$parameterFile +stimulus=$stimulusFile \
                    +decisions=$decisionFile +start=$start > $log 2>@1} message]} {
        error "model: vvp failed: $message (see $log)"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {[regexp -line {^(FATAL|ERROR|.*error).*$} $output line]} {
        error "model: the run reported '$line'"
    }

    # Read one decision per input
    set handle [open $decisionFile r]
    set bits [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $bits] != [llength $inputs]} {
        error "model: [llength $bits] decisions for [llength $inputs] inputs"
    }
    foreach bit $bits {
        if {$bit ne "1" && $bit ne "-1"} {
            error "model: decision '$bit' is not 1 or -1"
        }
    }
    return $bits
}

# Gap in dB between the demodulated magnitudes of two streams over the same window
proc ::model::gap {bits modelBits first} {
    set last [expr {$first + $::demod::length - 1}]
    if {[llength $bits] <= $last || [llength $modelBits] <= $last} {
        error "model: the window ends at decision $last, beyond a stream"
    }
    set transistors [demod::bitstream [lrange $bits $first $last]]
    set modelled [demod::bitstream [lrange $modelBits $first $last]]
    set compared [demod::compare $modelled $transistors]
    return [dict create gap_db [dict get $compared error_db] signed_db [dict get $compared signed_db] \
                phase_deg [dict get $compared phase_deg] \
                magnitude [dict get $modelled magnitude]]
}

# Model against a transistor run on the same sampling instants
# kinds names each instant by the path that samples there (A at the end of phi1), inputs holds the
# input sampled at each instant, and bits the run's decisions, decision m made at instant m.
proc ::model::agreement {folder root values kinds inputs bits first} {
    if {[llength $kinds] != [llength $inputs]} {
        error "model: [llength $kinds] instants for [llength $inputs] inputs"
    }
    switch -- [lindex $kinds 0] {
        A { set start 1 }
        B { set start 2 }
        default { error "model: instant 0 is of kind '[lindex $kinds 0]', not A or B" }
    }
    set modelBits [stream $folder $root $values $inputs $start]
    return [gap $bits $modelBits $first]
}
