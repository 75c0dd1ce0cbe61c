# Crossing runs into the design notes

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {numbers wrdata tables switches crossings} {
    source [file join $root tcl $name.tcl]
}
set config [file join $root crossings crossings.toml]
set folder [file join $root build crossings spec]
set notes [file join $root doc design_notes.rst]

# Read the table and the values that signoff wrote
puts "crossings: reading signoff's table in build/crossings/spec"
if {[catch {
    set verdicts [crossings::verdicts [file join $folder table.md]]
    set values [crossings::values [file join $folder values.csv]]
} message]} {
    puts stderr $message
    exit 1
}

# Sweep the switches at every crossing
# The sweep is the project's own bench outside signoff, so its row carries no limit and no verdict.
set failed 0
set corners [switches::corners $config]
dict for {corner settings} $corners {
    puts "crossings: sweeping the switches at $corner"
    if {[catch {switches::run $root $settings} swept]} {
        puts stderr $swept
        incr failed
    } else {
        dict set values switches.switch_tau_max_ns unit ns
        dict set values switches.switch_tau_max_ns values $corner [dict get $swept switch_tau_max_ns]
    }
}

# Write both tables into the notes
set table "[crossings::verdictTable $verdicts]\n\n[crossings::valueTable $values [dict keys $corners]]"
set handle [open $notes r]
set text [read $handle]
close $handle
set handle [open $notes w]
puts -nonewline $handle [crossings::splice $text $table]
close $handle
puts "crossings: [llength $verdicts] rows written to doc/design_notes.rst"

# Report the rows that missed or were not measured
foreach row $verdicts {
    set status [dict get $row Status]
    if {[string match missed* $status] || [string match "not measured*" $status]} {
        puts "crossings: [dict get $row Row]: $status"
    }
    if {[string match "not measured*" $status]} {
        incr failed
    }
}
if {$failed} {
    puts stderr "crossings: no figure from $failed of the rows and sweeps"
    exit 1
}
