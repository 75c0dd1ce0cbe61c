# Sequencer logic bench

set root [pwd]
source [file join $root tcl model.tcl]

set folder [file join $root build logic]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
}
file mkdir $folder

# Compile the sequencer, the model and the testbench
set binary [file join $folder logic.vvp]
set sources [list [file join $root rtl sequencer.sv] [file join $root model mesring_model.sv] \
                 [file join $root bench sequencer.sv]]
puts "logic: compiling [llength $sources] sources in $folder"
if {[catch {exec iverilog -g2012 -Wall -o $binary -s sequencer_bench {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed: $message"
    exit 1
}

# Run with the decisions changing 3 ns and 12 ns after each phase ends
# 12 ns is past the comparator's delay at any corner with the clock generator's strobe gap added.
set total 0
foreach delay {3 12} {
    set parameterFile [file join $folder model_$delay.par]
    model::parameters $parameterFile [dict create vfs 0.4 gain_db 75 radius_a 0.998 radius_b 0.998 \
        mismatch_pct 0 offset_mv 0 delay_ns $delay noise_uv 0 seed 1]
    set log [file join $folder logic_$delay.log]
    set status [catch {exec vvp -n $binary +parameters=$parameterFile > $log 2>@1} message]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[string match "sequencer_bench:*" $line]} {
            puts "logic: $delay ns: [string range $line 17 end]"
        }
    }
    if {$status} {
        puts stderr "logic: vvp failed with decisions $delay ns late: $message"
        exit 1
    }
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
        puts stderr "logic: the run with decisions $delay ns late printed no failure count"
        exit 1
    }
    incr total $failures
}
puts "failures = $total"
