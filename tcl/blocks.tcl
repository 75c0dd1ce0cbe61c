# Block benches run from a command bench

namespace eval ::blocks {
    # Boltzmann's constant, and the capacitors sampled in a path's holding phase
    variable boltzmann 1.380649e-23
    variable ci 1e-12
    variable cf 1e-12
}

# Turn a bench deck into one for this corner
# The corner's header and netlist and the kit's standard cells go in after the title, and $ROOT becomes
# the project's folder. Each substitution is a pair of exact strings, and each must be found once.
proc ::blocks::deck {text root header netlist stdcells {substitutions {}}} {
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {[string match {[.*]*} $title] || [string trim $title] eq ""} {
        error "blocks: the deck has no title line"
    }
    set body [join [lrange $lines 1 end] \n]
    set body [string map [list {$ROOT} $root] $body]
    foreach {old new} $substitutions {
        set first [string first $old $body]
        if {$first < 0 || [string first $old $body [expr {$first + 1}]] >= 0} {
            error "blocks: '$old' does not occur exactly once in the deck"
        }
        set body [string replace $body $first [expr {$first + [string length $old] - 1}] $new]
    }
    return [join [list $title ".include $header" ".include $netlist" ".include $stdcells" $body] \n]
}

# Read a whole file
proc ::blocks::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Run one deck in its own folder; fail when ngspice fails, reports an error or stops early
proc ::blocks::simulate {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "blocks: ngspice failed on $name: $message (see $log)"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Timestep too small).*$} $output line]} {
        error "blocks: ngspice reported on $name: $line"
    }
    return $output
}

# Figures printed as "name = number", each of the required names exactly once
proc ::blocks::figures {output required} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $required} {
                if {[dict exists $found $name]} {
                    error "blocks: $name is printed twice"
                }
                if {![string is double -strict $value]} {
                    error "blocks: $name is not a number: '$value'"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $required {
        if {![dict exists $found $name]} {
            error "blocks: the bench printed no $name"
        }
    }
    return $found
}

# Sampled kT/C of one update, referred to the differential input
# Each side samples the input on CI and the opposite output on 2CF, which moves the output by twice
# its charge over CF, so the variance is 2 kT/CI + 4 kT/CF.
proc ::blocks::sampledNoise {tempC} {
    variable boltzmann
    variable ci
    variable cf
    set kt [expr {$boltzmann * ($tempC + 273.15)}]
    return [expr {sqrt(2.0 * $kt / $ci + 4.0 * $kt / $cf)}]
}

# Simulate the blocks at the corner and return the model's parameters
# updates sets the ring bench's free-ringing updates, or keeps the deck's own when empty.
proc ::blocks::parameters {folder root header netlist stdcells tempC {updates {}}} {

    # OTA gain and thermal noise
    # The deck refers its noise to the OTA's input; the model takes it at the output, which is the
    # input of the loop equation since g is 1.
    puts "blocks: ota bench"
    set text [slurp [file join $root bench ota.sp]]
    set text [deck $text $root $header $netlist $stdcells {
        "rusage time\n.endc"
        "let noise_out_uv = {$total_plot}.onoise_total*1e6\necho \"noise_out_uv_estimate = $&noise_out_uv\"\nrusage time\n.endc"
    }]
    set ota [figures [simulate [file join $folder ota] ota $text] \
                 {dc_gain_db noise_in_uv_estimate noise_out_uv_estimate}]

    # Comparator offset and delay
    puts "blocks: comparator bench"
    set text [deck [slurp [file join $root bench comparator.sp]] $root $header $netlist $stdcells]
    set comparator [figures [simulate [file join $folder comparator] comparator $text] {offset_mv delay_ns}]

    # Free-ringing radius of each path
    puts "blocks: ring bench"
    set substitutions {}
    if {$updates ne ""} {
        set substitutions [list "nring=12" "nring=$updates"]
    }
    set text [deck [slurp [file join $root bench ring.sp]] $root $header $netlist $stdcells \
                  $substitutions]
    simulate [file join $folder ring] ring $text
    set data [wrdata::read [file join $folder ring ring.txt]]
    set ring [ring::figures [wrdata::column $data ring_a] [wrdata::column $data ring_b]]

    # Combine the noise of the OTA and of the sampling
    set otaNoise [expr {[dict get $ota noise_out_uv_estimate] * 1e-6}]
    set sampled [sampledNoise $tempC]
    set noise [expr {hypot($otaNoise, $sampled)}]

    return [dict create \
                gain_db [dict get $ota dc_gain_db] \
                radius_a [dict get $ring radius_a] \
                radius_b [dict get $ring radius_b] \
                centre_error_pct [dict get $ring centre_error_pct] \
                offset_mv [dict get $comparator offset_mv] \
                delay_ns [dict get $comparator delay_ns] \
                noise_ota_uv [expr {$otaNoise * 1e6}] \
                noise_sampled_uv [expr {$sampled * 1e6}] \
                noise_uv [expr {$noise * 1e6}]]
}

# Turn a corner's header into the same corner with the kit's mismatch sections
# Each MOS, resistor, capacitor and HBT section takes its _mismatch twin; the diodes have none. The
# header's own seed stays, so that the sample is a fixed one.
proc ::blocks::mismatchHeader {text} {
    set out {}
    set mos 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\.lib\s+\S+\s+)(mos|res|cap|hbt)_(\S+?)\s*$} $line -> head kind section]} {
            if {[string match -nocase *_stat $section]} {
                error "blocks: the header already draws process statistics: $line"
            }
            if {![string match -nocase *_mismatch $section]} {
                set line "$head${kind}_${section}_mismatch"
            }
            if {[string equal -nocase $kind mos]} {
                incr mos
            }
        }
        lappend out $line
    }
    if {$mos == 0} {
        error "blocks: the header selects no MOS section"
    }
    if {![regexp -nocase -line {^\.options?\s+.*\mseed\s*=\s*\d+} $text]} {
        error "blocks: the header sets no seed"
    }
    return [join $out \n]
}

# Path mismatch of one fixed-seed sample of the match bench at the corner, in percent
proc ::blocks::pathMismatch {folder root header netlist stdcells} {
    puts "blocks: match bench, one mismatch sample"
    set matchFolder [file join $folder match]
    file mkdir $matchFolder
    set sampled [file join $matchFolder header.spice]
    set handle [open $sampled w]
    puts $handle [mismatchHeader [slurp $header]]
    close $handle
    set text [deck [slurp [file join $root bench match.sp]] $root $sampled $netlist $stdcells]
    simulate $matchFolder match $text
    set data [wrdata::read [file join $matchFolder match.txt]]
    set figures [match::figures [wrdata::column $data xin] [wrdata::column $data va] \
                     [wrdata::column $data vb]]
    return [dict get $figures gain_mismatch_pct]
}
