# OTA gmin comparison tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl ota_gmin.tcl]

# Write a listing in the form of ngspice's 'print all'
proc listing {name lines} {
    set channel [file tempfile path $name]
    puts $channel [join $lines \n]
    close $channel
    lappend ::written $path
    return $path
}
set ::written {}

test gmin-known {the largest move and its node are found} -body {
    set low [otagmin::read [listing low.txt {{outp = 6.0e-01} {ctrl = 6.1e-01} {vmeter#branch = 5.1e-05}}]]
    set high [otagmin::read [listing high.txt {{outp = 6.02e-01} {ctrl = 5.98e-01} {vmeter#branch = 9.0e-05}}]]
    lassign [otagmin::shift $low $high] worst name
    list [format %.4f [expr {$worst * 1e3}]] $name
} -result {12.0000 ctrl}

test gmin-either-order {the worst move is the same in both orders} -body {
    set low [otagmin::read [listing low.txt {{a = 0.5} {b = 0.7}}]]
    set high [otagmin::read [listing high.txt {{a = 0.503} {b = 0.6995}}]]
    list [otagmin::shift $low $high] [otagmin::shift $high $low]
} -match glob -result {{0.003* a} {0.003* a}}

test gmin-missing-node {a node that only one listing holds fails} -body {
    set low [otagmin::read [listing low.txt {{a = 0.5} {b = 0.7}}]]
    set high [otagmin::read [listing high.txt {{a = 0.5}}]]
    otagmin::shift $low $high
} -returnCodes error -result {otagmin: the two operating points list different nodes}

test gmin-garbled {a value that is not a number fails} -body {
    otagmin::read [listing low.txt {{a = 0.5} {b = nan(x)}}]
} -returnCodes error -match glob -result {otagmin: *b is not a number*}

test gmin-empty {a listing with no node fails} -body {
    otagmin::read [listing low.txt {{vmeter#branch = 1e-5}}]
} -returnCodes error -match glob -result {otagmin: * holds no node voltage}

test gmin-absent {a missing listing fails} -body {
    otagmin::read [file join [file dirname [info script]] absent.txt]
} -returnCodes error -match glob -result {couldn't open*}

# Run the script on a run folder holding the given OTAs' listings
proc script {otas args} {
    set folder [file join [temporaryDirectory] gmin_run]
    file delete -force $folder
    foreach {ota low high} $otas {
        file mkdir [file join $folder $ota]
        foreach name {gmin_low.txt gmin_high.txt} lines [list $low $high] {
            set channel [open [file join $folder $ota $name] w]
            puts $channel [join $lines \n]
            close $channel
        }
    }
    set script [file join [file dirname [file dirname [file normalize [info script]]]] tcl ota_gmin.tcl]
    set status [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script {*}$args 2>@1} output]
    file delete -force $folder
    return [list $status [lsearch -all -inline -regexp [split $output \n] {^gmin_shift_mv|moves by}]]
}

test gmin-script-both {the script prints each OTA's figure and checks both} -body {
    list [script {a {{x = 0.5}} {{x = 0.502}} b {{x = 0.5}} {{x = 0.488}}}] \
        [script {a {{x = 0.5}} {{x = 0.502}} b {{x = 0.5}} {{x = 0.488}}} --check]
} -result [list {0 {{gmin_shift_mv_a = 2} {gmin_shift_mv_b = 12}}} \
               {1 {{gmin_shift_mv_a = 2} {gmin_shift_mv_b = 12} {ota_gmin: x of OTA B moves by 12 mV, more than 10 mV}}}]

test gmin-script-order {a move past 10 mV in OTA A fails the check as well} -body {
    script {a {{x = 0.5}} {{x = 0.511}} b {{x = 0.5}} {{x = 0.503}}} --check
} -result {1 {{gmin_shift_mv_a = 11} {ota_gmin: x of OTA A moves by 11 mV, more than 10 mV} {gmin_shift_mv_b = 3}}}

test gmin-script-missing {a run folder without OTA B's listings fails} -body {
    script {a {{x = 0.5}} {{x = 0.501}}} --check
} -result {1 {{gmin_shift_mv_a = 1}}}

file delete {*}$::written
cleanupTests
