# Bench post-processing

set here [file dirname [file normalize [info script]]]
foreach name {numbers wrdata ring match loop settle testmode extracted} {
    source [file join $here $name.tcl]
}

# Print a dict of figures
proc report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[llength $argv] != 1 || ![info exists env(SIGNOFF_DIR)]} {
    puts stderr "usage: SIGNOFF_DIR=run-folder tclsh post.tcl ring|core|match|loop|startup|testmode"
    exit 2
}
set folder $env(SIGNOFF_DIR)

# The benches that place the whole circuit simulate the drawn core, extracted
if {[lindex $argv 0] in {ring match loop startup testmode}} {
    if {[catch {extracted::require_file [file join $folder cells.spice] resonator} message]} {
        puts stderr "post: $message"
        exit 1
    }
}

switch -- [lindex $argv 0] {
    ring {
        set data [wrdata::read [file join $folder ring.txt]]
        report [ring::figures [wrdata::column $data ring_a] [wrdata::column $data ring_b]]
    }
    core {
        set data [wrdata::read [file join $folder core.txt]]
        report [ring::core_figures [wrdata::column $data ring_a] [wrdata::column $data ring_b]]
    }
    match {
        set data [wrdata::read [file join $folder match.txt]]
        report [match::figures [wrdata::column $data xin] [wrdata::column $data va] \
                    [wrdata::column $data vb]]
    }
    loop {
        set data [wrdata::read [file join $folder loop.txt]]
        set names {segment xa xb va vb level_a level_b supply}
        set columns {}
        foreach name $names {
            lappend columns [wrdata::column $data $name]
        }
        report [loop::figures {*}$columns]
    }
    startup {
        set data [wrdata::read [file join $folder startup.txt]]
        set seconds [settle::time [wrdata::column $data instant] [wrdata::column $data supply] \
                         [wrdata::column $data vcm_pin] \
                         [list [wrdata::column $data cm_a] [wrdata::column $data cm_b]]]
        report [dict create settle_us [expr {$seconds * 1e6}]]
    }
    testmode {
        set data [wrdata::read [file join $folder testmode.txt]]
        set supply [lindex [wrdata::column $data supply] end]
        report [dict create matches [testmode::matches [wrdata::column $data level_valid] \
                    [wrdata::column $data level_a] [wrdata::column $data level_b] $supply]]
    }
    default {
        puts stderr "post: unknown bench [lindex $argv 0]"
        exit 2
    }
}
