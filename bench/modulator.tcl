# Modulator bench

set root [pwd]
foreach name {numbers wrdata demod stream} {
    source [file join $root tcl $name.tcl]
}

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM SIGNOFF_VFS} {
    if {![info exists env($name)]} {
        puts stderr "modulator: $name is not set; run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vfs $env(SIGNOFF_VFS)

# Stimulus constants, as in bench/stimulus.inc
set tck 500e-9
set tstart 1e-6
set frequency 1.00390625e6
set runIn 32
set window 512
set periods [expr {($runIn + $window) / 2 + 2}]
if {[info exists env(MESRING_PERIODS)]} {
    set periods $env(MESRING_PERIODS)
}
set tstop [expr {$tstart + $periods * $tck}]
set amplitude [expr {$vfs / 2.0}]

# Input at instant t, differential volts
proc tone {t phaseDeg} {
    global amplitude frequency
    set pi [expr {acos(-1)}]
    return [expr {$amplitude * sin(2.0 * $pi * $frequency * $t + $phaseDeg * $pi / 180.0)}]
}

# Reference aligned by STF = -z^-1: decision m against the input sampled at instant m - 1
proc reference {instants first phaseDeg} {
    global window vfs
    set samples {}
    for {set m $first} {$m < $first + $window} {incr m} {
        lappend samples [expr {-[tone [lindex $instants [expr {$m - 1}]] $phaseDeg] / $vfs}]
    }
    return $samples
}

# Choose the tone phase that gives the reference |I| = |Q| at the nominal instants
set nominal {}
for {set n 0} {$n < $runIn + $window + 2} {incr n} {
    lappend nominal [expr {$tstart + 242e-9 + $n * $tck / 2}]
}
set best 0.0
set bestSpread Inf
for {set step 0} {$step < 720} {incr step} {
    set phase [expr {$step * 0.5}]
    set result [demod::iq [reference $nominal [expr {$runIn + 1}] $phase]]
    set spread [expr {abs(abs([dict get $result i]) - abs([dict get $result q]))}]
    if {$spread < $bestSpread} {
        set bestSpread $spread
        set best $phase
    }
}
set tonePhase $best
puts "modulator: tone phase $tonePhase deg, $periods periods"

# Include the parent cells that the netlist does not define
set handle [open $env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
set parents {}
foreach {cell path} [list resonator cells/resonator.sp modulator cells/modulator.sp \
                         sequencer build/sequencer/sequencer.sp \
                         mesring cells/mesring.sp] {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $netlist]} {
        if {![file readable [file join $root $path]]} {
            puts stderr "modulator: $path is missing; run make first"
            exit 2
        }
        lappend parents ".include [file join $root $path]"
    }
}

# Write the deck
set deck [file join $folder modulator.sp]
set handle [open $deck w]
puts $handle "mesring modulator at -6 dBFS
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[join $parents \n]
.param tone_amp=$amplitude tone_phase=$tonePhase test_rise=1
.include [file join $root bench stimulus.inc]
.options method=gear reltol=1e-4
.save v(xdut.p1e) v(xdut.p2e) v(douta) v(doutb) i(vsupply)
.tran 1n $tstop
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(xdut.p1e) v(xdut.p2e) v(douta) v(doutb) i(vsupply)
.endc
.end"
close $handle

# Run ngspice
puts "modulator: running ngspice in $folder"
set started [clock milliseconds]
if {[catch {exec ngspice -b $deck > [file join $folder modulator.log] 2>@1} message]} {
    puts stderr "modulator: ngspice failed: $message"
    exit 1
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
puts "modulator: ngspice took $elapsed s"
set handle [open [file join $folder modulator.log] r]
set log [read $handle]
close $handle
if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Timestep too small).*$} $log line]} {
    puts stderr "modulator: ngspice reported: $line"
    exit 1
}

# Build the stream
set data [wrdata::read [file join $folder modulator.txt]]
set times [wrdata::column $data time]
set stream [stream::decisions $times [wrdata::column $data v(xdut.p1e)] \
                [wrdata::column $data v(xdut.p2e)] [wrdata::column $data v(douta)] \
                [wrdata::column $data v(doutb)] $vdd]
set instants [dict get $stream instants]
set bits [dict get $stream bits]
set paths [dict get $stream paths]

# Start the window on a path A decision after the run-in
set first $runIn
if {[lindex $paths $first] ne "A"} {
    incr first
}
if {[llength $bits] < $first + $window} {
    puts stderr "modulator: only [llength $bits] decisions, [expr {$first + $window}] needed"
    exit 1
}

# Demodulate the stream and the sampled input
set result [demod::bitstream [lrange $bits $first [expr {$first + $window - 1}]]]
set expected [demod::iq [reference $instants $first $tonePhase]]
set compared [demod::compare $result $expected]

# Mean supply power over the window
set startTime [lindex $instants $first]
set endTime [lindex $instants [expr {$first + $window}]]
set current [wrdata::column $data i(vsupply)]
set charge 0.0
set previousTime ""
foreach t $times i $current {
    if {$t >= $startTime && $t <= $endTime} {
        if {$previousTime ne ""} {
            set charge [expr {$charge + 0.5 * ($i + $previousCurrent) * ($t - $previousTime)}]
        }
        set previousTime $t
        set previousCurrent $i
    }
}
set power [expr {-$charge / ($previousTime - $startTime) * $vdd * 1e6}]

puts [format "demod_magnitude = %.6g" [dict get $result magnitude]]
puts [format "reference_magnitude = %.6g" [dict get $expected magnitude]]
puts [format "demod_error_db = %.4f" [dict get $compared error_db]]
puts [format "demod_component_error_db = %.4f" [dict get $compared component_db]]
puts [format "demod_phase_error_deg = %.3f" [dict get $compared phase_deg]]
puts [format "power_uw = %.2f" $power]
puts [format "ngspice_s = %.1f" $elapsed]
