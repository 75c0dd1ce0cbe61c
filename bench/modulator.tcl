# Modulator bench

set root [pwd]
foreach name {numbers wrdata demod stream supply meter ring blocks model cost extracted} {
    source [file join $root tcl $name.tcl]
}

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM SIGNOFF_VFS SIGNOFF_TEMP} {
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

# Start ngspice on a deck in the background
# Its output comes back through a pipe, so that the progress lines of the loop deck can be shown as they
# arrive while the rest goes to the log.
proc start {deck log} {
    set run [open |[list ngspice -b $deck 2>@1] r]
    unset -nocomplain ::ended($run)
    fconfigure $run -blocking 0 -buffering line
    set handle [open $log w]
    fileevent $run readable [list copy $run $handle]
    return $run
}

# Copy what ngspice printed to its log, and show the progress lines
proc copy {run handle} {
    while {[gets $run line] >= 0} {
        puts $handle $line
        if {[string match "modulator: simulated *" $line]} {
            puts $line
            flush stdout
        }
    }
    if {[eof $run]} {
        fileevent $run readable {}
        close $handle
        set ::ended($run) 1
    }
}

# Wait for a run, and stop the bench if ngspice failed or reported an error
proc finish {run deck log} {
    if {![info exists ::ended($run)]} {
        vwait ::ended($run)
    }
    unset ::ended($run)
    fconfigure $run -blocking 1
    if {[catch {close $run} message]} {
        puts stderr "modulator: ngspice failed on [file tail $deck]: $message"
        exit 1
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Timestep too small).*$} $text line]} {
        puts stderr "modulator: ngspice reported on [file tail $deck]: $line"
        exit 1
    }
}

# Run one deck to its end
proc simulate {deck log} {
    finish [start $deck $log] $deck $log
}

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

# The drawn core comes from the netlist, extracted; the modulator above it from its schematic
set handle [open $env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
if {[catch {extracted::require $netlist resonator} message]} {
    puts stderr "modulator: $message"
    exit 1
}
set parents [list ".include [file join $root cells modulator.sp]"]
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# Place the loop's blocks at the top, each on a metered supply
set handle [open [file join $root cells modulator.sp] r]
set modulatorText [read $handle]
close $handle
lassign [meter::lift $modulatorText modulator \
             {VDD 0 INP INN VREFP VREFN VCM IBIAS CK1 CK2 opena kicka clra openb kickb clrb da db p1 p2} VDD loop] \
    loopLines meters
set meterSaves [lmap pair $meters {format i(%s) [lindex $pair 0]}]

# Run a transient in stretches, and print the simulated time at the end of each
proc progress {tstop stretch} {
    set lines {}
    set command run
    for {set mark $stretch} {$mark < $tstop} {set mark [expr {$mark + $stretch}]} {
        lappend lines "stop when time > $mark" $command \
            [format "shell echo modulator: simulated %g us" [expr {round($mark * 1e6)}]] "delete all"
        set command resume
    }
    lappend lines $command
    return [join $lines \n]
}

# Write the deck
# The sequencer is clock-gated in normal operation and holds both paths' OPEN, KICK and CLR low, so tie
# cells stand in for it here and its idle power comes from a run of its own below. It would double the
# device count.
set deck [file join $folder modulator.sp]
set handle [open $deck w]
puts $handle "mesring modulator at -6 dBFS
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $stdcells
[join $parents \n]
.param tone_amp=$amplitude tone_phase=$tonePhase test_rise=1 tramp=1u
.include [file join $root bench stimulus.inc]

* loop, idle controls and output drivers
[join $loopLines \n]
XTIE0 opena VDD 0 sg13g2_tielo
XTIE1 kicka VDD 0 sg13g2_tielo
XTIE2 clra VDD 0 sg13g2_tielo
XTIE3 openb VDD 0 sg13g2_tielo
XTIE4 kickb VDD 0 sg13g2_tielo
XTIE5 clrb VDD 0 sg13g2_tielo
XOUTA DOUTA da VDD 0 sg13g2_buf_2
XOUTB DOUTB db VDD 0 sg13g2_buf_2
Cdouta DOUTA 0 20f
Cdoutb DOUTB 0 20f

* A 5 ns step limit runs 20 % faster than 1 ns and moves the sampled states by 50 uV at most.
.options method=gear reltol=1e-4
.save v(loop_p1e) v(loop_p2e) v(douta) v(doutb) i(vsupply) [join $meterSaves]
.tran 5n $tstop
.control
set num_threads=1
[progress $tstop 10e-6]
rusage all
set wr_singlescale
set wr_vecnames
wrdata [file join $folder modulator.txt] v(loop_p1e) v(loop_p2e) v(douta) v(doutb) i(vsupply) [join $meterSaves]
.endc
.end"
close $handle

# Run ngspice
puts "modulator: running ngspice in $folder"
set started [clock milliseconds]
set loopLog [file join $folder modulator.log]
set loopRun [start $deck $loopLog]

# Measure the blocks for the model while the loop runs
# The ring deck runs its own 6 free-ringing updates, as in the model bench.
puts "modulator: block benches for the model"
if {[catch {blocks::parameters [file join $folder blocks] $root $env(SIGNOFF_HEADER) \
                $env(SIGNOFF_NETLIST) $stdcells $env(SIGNOFF_TEMP)} blockValues]} {
    puts stderr "modulator: $blockValues"
    catch {close $loopRun}
    exit 1
}

finish $loopRun $deck $loopLog
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
puts "modulator: ngspice took $elapsed s"

# Read the loop deck's own account of its cost
if {[catch {cost::read [blocks::slurp $loopLog]} cost]} {
    puts stderr "modulator: $cost"
    exit 1
}

# Build the stream
set data [wrdata::read [file join $folder modulator.txt]]
set times [wrdata::column $data time]
set stream [stream::decisions $times [wrdata::column $data v(loop_p1e)] \
                [wrdata::column $data v(loop_p2e)] [wrdata::column $data v(douta)] \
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

# Run the model on the same sampling instants and input, with this corner's blocks and no mismatch
set values [dict merge $blockValues [dict create vfs $vfs mismatch_pct 0 seed 1]]
set inputs [lmap t $instants {tone $t $tonePhase}]
if {[catch {model::agreement [file join $folder model] $root $values [dict get $stream kinds] \
                $inputs $bits $first} agreement]} {
    puts stderr "modulator: $agreement"
    exit 1
}

# Mean power of the loop over the window
set startTime [lindex $instants $first]
set endTime [lindex $instants [expr {$first + $window}]]
set loopPower [supply::power $times [wrdata::column $data i(vsupply)] $startTime $endTime $vdd]

# Mean current of each kind of block over the window
set blockCurrents {}
foreach pair $meters {
    lassign $pair source subcircuit
    set current [expr {[supply::power $times [wrdata::column $data i($source)] $startTime $endTime $vdd] / $vdd}]
    if {[dict exists $blockCurrents $subcircuit]} {
        set current [expr {[dict get $blockCurrents $subcircuit] + $current}]
    }
    dict set blockCurrents $subcircuit $current
}

# Run the idle sequencer on its own
# The deck clocks it from CK1 and CK2, which have the timing of the phi1 and phi2 that clock it in the
# chip, and all six controls must stay low.
set sequencerNetlist [file join $root build sequencer sequencer.sp]
if {![file readable $sequencerNetlist]} {
    puts stderr "modulator: $sequencerNetlist is missing; run make first"
    exit 2
}
set controls {opena kicka clra openb kickb clrb}
set loadLines [lmap control $controls {
    format "XL%s %s_load %s VDD 0 sg13g2_inv_1\nXW%s %s 0 cparasitic c=30f" \
        $control $control $control $control $control
}]
set controlSaves [lmap control $controls {format v(%s) $control}]
set deck [file join $folder sequencer.sp]
set handle [open $deck w]
puts $handle "mesring sequencer, idle
.include $env(SIGNOFF_HEADER)
.include $stdcells
.include $sequencerNetlist
.param tone_amp=0 tone_phase=0 test_rise=1 tramp=1u
.include [file join $root bench stimulus.inc]

* sequencer and its inputs
XSEQ VDD 0 CK1 CK2 RST_N TEST da db opena kicka clra openb kickb clrb TDOA TDOB TVALID sequencer
Vda da_src 0 PULSE(0 {vdd} {tstart+255n} {tedge} {tedge} {tck/2} {tck*2})
Rda da_src da 1k
Vdb db_src 0 PULSE(0 {vdd} {tstart+5n} {tedge} {tedge} {tck/2} {tck*2})
Rdb db_src db 1k

* DAC inputs, each an inv_1-sized gate at the end of a 30 fF route
[join $loadLines \n]

* tester loads
Ctdoa TDOA 0 20f
Ctdob TDOB 0 20f
Ctvalid TVALID 0 20f

.options method=gear reltol=1e-4
.save [join $controlSaves] i(vsupply)
.tran 1n {tstart + 8 * tck}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata [file join $folder sequencer.txt] [join $controlSaves] i(vsupply)
.endc
.end"
close $handle
simulate $deck [file join $folder sequencer.log]
set idle [wrdata::read [file join $folder sequencer.txt]]
set idleTimes [wrdata::column $idle time]
foreach control $controls {
    foreach t $idleTimes level [wrdata::column $idle v($control)] {
        if {$t > 2e-6 && $level > 0.1 * $vdd} {
            puts stderr "modulator: the idle sequencer drives [string toupper $control] to $level V at $t s"
            exit 1
        }
    }
}
set idleEnd [lindex $idleTimes end]
set sequencerPower [supply::power $idleTimes [wrdata::column $idle i(vsupply)] \
                        [expr {$idleEnd - 4 * $tck}] $idleEnd $vdd]
set power [expr {$loopPower + $sequencerPower}]

puts [format "demod_magnitude = %.6g" [dict get $result magnitude]]
puts [format "reference_magnitude = %.6g" [dict get $expected magnitude]]
puts [format "demod_error_db = %.4f" [dict get $compared error_db]]
puts [format "demod_component_error_db = %.4f" [dict get $compared component_db]]
puts [format "demod_phase_error_deg = %.3f" [dict get $compared phase_deg]]
puts [format "model_gap_db = %.4f" [dict get $agreement gap_db]]
puts [format "loop_power_uw = %.2f" $loopPower]
puts [format "sequencer_power_uw = %.3f" $sequencerPower]
puts [format "power_uw = %.2f" $power]
dict for {subcircuit current} $blockCurrents {
    puts [format "%s_ua = %.3f" $subcircuit $current]
}
puts [format "sequencer_ua = %.3f" [expr {$sequencerPower / $vdd}]]
puts [format "outputs_ua = %.3f" [expr {($loopPower - [tcl::mathop::+ {*}[dict values $blockCurrents]] * $vdd) / $vdd}]]
puts [format "ngspice_s = %.1f" $elapsed]
puts [format "ngspice_analysis_s = %.1f" [dict get $cost analysis_s]]
puts [format "time_points = %d" [dict get $cost points]]
puts [format "rejected_points = %d" [dict get $cost rejected]]
