# Crossing runs into the design notes

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {numbers wrdata tables switches crossings} {
    source [file join $root tcl $name.tcl]
}
set config [file join $root crossings crossings.toml]
set folder [file join $root build crossings]
set notes [file join $root doc design_notes.rst]
set wanted {
    ring {radius_a radius_b centre_error_pct}
    ota {dc_gain_db pm_diff_deg pm_cm_deg supply_ua}
    comparator {delay_ns offset_mv}
    clockgen {nonoverlap_ns nonoverlap_max_ns early_ns skew_ps}
}

# Collect the figures that the benches printed
set corners [switches::corners $config]
set values [dict create]
set figures {}
set missing 0
dict for {bench names} $wanted {
    foreach name $names {
        lappend figures $bench.$name
    }
    dict for {corner settings} $corners {
        set text ""
        foreach log {run.log post.log} {
            set path [file join $folder spec $bench $corner $log]
            if {[file readable $path]} {
                set handle [open $path r]
                append text [read $handle] \n
                close $handle
            }
        }
        set printed [crossings::figures $text]
        foreach name $names {
            if {[dict exists $printed $name]} {
                dict set values $bench.$name $corner [dict get $printed $name]
            } else {
                puts stderr "crossings: $bench printed no $name at $corner"
                incr missing
            }
        }
    }
}

# Sweep the switches at every crossing
lappend figures switches.switch_tau_max_ns
dict for {corner settings} $corners {
    puts "crossings: sweeping the switches at $corner"
    if {[catch {switches::run $root $settings} swept]} {
        puts stderr $swept
        incr missing
    } else {
        dict set values switches.switch_tau_max_ns $corner [dict get $swept switch_tau_max_ns]
    }
}

# Write the table into the notes
set rows {}
foreach path [list [file join $root signoff mesring.limits.toml] [file join $root signoff mesring.toml]] {
    lappend rows {*}[tables::read $path spec]
}
set table [crossings::table [dict keys $corners] $figures $values [crossings::limits $rows]]
set handle [open $notes r]
set text [read $handle]
close $handle
set handle [open $notes w]
puts -nonewline $handle [crossings::splice $text $table]
close $handle
puts "crossings: table written to doc/design_notes.rst"
if {$missing} {
    puts stderr "crossings: $missing figures are missing"
    exit 1
}
