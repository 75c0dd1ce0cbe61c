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

# Start ngspice on one deck in its own folder, with its output in the deck's log
# The pipeline is opened for writing so that close waits for ngspice and returns its exit status.
proc ::blocks::start {folder name text} {
    set folder [file normalize $folder]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b $deck >& $log] w} run]
    cd $here
    if {$status} {
        error "blocks: ngspice did not start on $name: $run"
    }
    return [list $run $name $log]
}

# Wait for a started deck; fail when ngspice fails, reports an error or stops early
proc ::blocks::finish {started} {
    lassign $started run name log
    if {[catch {close $run} message]} {
        error "blocks: ngspice failed on $name: $message (see $log)"
    }
    set output [slurp $log]
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Timestep too small).*$} $output line]} {
        error "blocks: ngspice reported on $name: $line"
    }
    return $output
}

# Stop a started deck that is no longer wanted
proc ::blocks::stop {started} {
    set run [lindex $started 0]
    catch {exec kill {*}[pid $run]}
    catch {close $run}
}

# Run one deck in its own folder to its end
proc ::blocks::simulate {folder name text} {
    return [finish [start $folder $name $text]]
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
# updates sets the ring bench's free-ringing updates, or keeps the deck's own when empty. A script in
# beside runs in the caller's scope after the comparator bench, with the ring bench in a second ngspice
# process beside both.
proc ::blocks::parameters {folder root header netlist stdcells tempC {updates {}} {beside {}}} {

    # OTA gain and thermal noise
    # The worse of the drawn core's two OTAs, from the ota bench's decks without their loop analyses. The
    # model takes the noise at the output, which is the input of the loop equation since g is 1.
    puts "blocks: ota bench on both OTAs of the drawn core"
    if {[info commands ::otaopen::run] eq ""} {
        uplevel #0 [list source [file join $root tcl ota_open.tcl]]
    }
    set runs [otaopen::run [file join $folder ota] $root $header $netlist 0]
    set ota [otaopen::worse [dict get $runs a figures] [dict get $runs b figures] \
                 {dc_gain_db noise_out_uv_estimate}]

    # Write the ring deck, and start it now when a script runs beside it
    set ringText [slurp [file join $root bench ring.sp]]
    set substitutions {}
    if {$updates ne ""} {
        if {![regexp {\mnring=\d+} $ringText current]} {
            error "blocks: the ring deck sets no nring"
        }
        set substitutions [list $current "nring=$updates"]
    }
    set ringText [deck $ringText $root $header $netlist $stdcells $substitutions]
    set ringRun {}
    if {$beside ne ""} {
        puts "blocks: ring bench, in a second ngspice process"
        set ringRun [start [file join $folder ring] ring $ringText]
    }

    # Comparator offset and delay, then the script beside the ring bench
    # A failure stops the ring bench, so that its ngspice does not outlive the bench.
    set status [catch {
        puts "blocks: comparator bench"
        set text [deck [slurp [file join $root bench comparator.sp]] $root $header $netlist $stdcells]
        set comparator [figures [simulate [file join $folder comparator] comparator $text] \
                            {offset_mv delay_ns}]
        if {$beside ne ""} {
            uplevel 1 $beside
        }
    } message options]
    if {$status} {
        if {$ringRun ne ""} {
            stop $ringRun
        }
        return -options $options $message
    }

    # Free-ringing radius of each path
    if {$ringRun eq ""} {
        puts "blocks: ring bench"
        simulate [file join $folder ring] ring $ringText
    } else {
        finish $ringRun
    }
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
