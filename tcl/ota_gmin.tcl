# OTA operating point against gmin

namespace eval ::otagmin {}

# Read the node voltages of an ngspice 'print all' listing
# Branch currents (names with #) are left out, since only node voltages are compared.
proc ::otagmin::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set voltages [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "otagmin: $path: unreadable line '$line'"
        }
        if {[string first # $name] >= 0} {
            continue
        }
        if {![string is double -strict $value]} {
            error "otagmin: $path: $name is not a number: '$value'"
        }
        dict set voltages $name $value
    }
    if {[dict size $voltages] == 0} {
        error "otagmin: $path holds no node voltage"
    }
    return $voltages
}

# Largest move of any node between two operating points, and the node that moved
proc ::otagmin::shift {low high} {
    set names [lsort [dict keys $low]]
    if {$names ne [lsort [dict keys $high]]} {
        error "otagmin: the two operating points list different nodes"
    }
    set worst 0.0
    set worstName ""
    foreach name $names {
        set move [expr {abs([dict get $high $name] - [dict get $low $name])}]
        if {$move > $worst || $worstName eq ""} {
            set worst $move
            set worstName $name
        }
    }
    return [list $worst $worstName]
}

# Print each OTA's figure, and with --check fail when either moves past 10 mV
if {[info exists argv0] && [file tail $argv0] eq "ota_gmin.tcl"} {
    if {![info exists env(SIGNOFF_DIR)] || $argv ni {{} --check}} {
        puts stderr "usage: SIGNOFF_DIR=run-folder tclsh ota_gmin.tcl ?--check?"
        exit 2
    }
    set status 0
    foreach ota {a b} {
        set label "OTA [string toupper $ota]"
        set folder [file join $env(SIGNOFF_DIR) $ota]
        puts "ota_gmin: comparing the operating points of $label at gmin 1e-12 and 1e-10 in $folder"
        if {[catch {
            ::otagmin::shift [::otagmin::read [file join $folder gmin_low.txt]] \
                [::otagmin::read [file join $folder gmin_high.txt]]
        } result]} {
            puts stderr "ota_gmin: $result"
            exit 1
        }
        lassign $result worst name
        puts [format "gmin_shift_mv_%s = %.6g" $ota [expr {$worst * 1e3}]]
        puts "ota_gmin: the worst node of $label is $name"
        if {$argv eq "--check" && $worst > 0.01} {
            puts stderr [format "ota_gmin: %s of %s moves by %.3g mV, more than 10 mV" $name $label \
                             [expr {$worst * 1e3}]]
            set status 1
        }
    }
    exit $status
}
