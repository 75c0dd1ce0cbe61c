# Switch time constants over the common mode

namespace eval ::switches {
    # Each switch and the capacitor that it charges
    variable loads {top 1e-12 bottom 1e-12 double 2e-12 reset 1e-12}
    variable step 1e-3
}

# Worst on-resistance of one switch over the sweep, from the currents at 1 mV across it
proc ::switches::worstResistance {name currents} {
    variable step
    ::numbers::require "switches: $name" $currents
    set worst 0.0
    foreach current $currents {
        if {abs($current) < 1e-12} {
            error "switches: $name carries no current, the switch is off"
        }
        set worst [expr {max($worst, $step / abs($current))}]
    }
    return $worst
}

# Time constant of every switch in ns, and the worst of them
proc ::switches::figures {columns} {
    variable loads
    set figures [dict create]
    set worst 0.0
    dict for {name capacitance} $loads {
        if {![dict exists $columns $name]} {
            error "switches: no currents for $name"
        }
        set tau [expr {[worstResistance $name [dict get $columns $name]] * $capacitance * 1e9}]
        dict set figures switch_tau_${name}_ns $tau
        set worst [expr {max($worst, $tau)}]
    }
    dict set figures switch_tau_max_ns $worst
    return $figures
}

# Corners of a configuration, by name
proc ::switches::corners {path} {
    set corners [dict create]
    foreach corner [::tables::read $path corner] {
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

# Run the bench at one corner and return its figures
proc ::switches::run {root corner} {
    set name [dict get $corner name]
    set folder [file join $root build switches $name]
    file delete -force $folder
    file mkdir $folder

    # Load the kit's PSP models the way the sign-off runs do
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck"
    foreach path [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
        puts $init "osdi $path"
    }
    close $init

    # Put the corner's models, temperature and supply under the bench's title
    set handle [open [file join $root bench switches.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set deck [open [file join $folder run.sp] w]
    puts $deck [lindex $lines 0]
    puts $deck ".lib $models/cornerMOSlv.lib mos_[dict get $corner process]"
    puts $deck ".temp [dict get $corner temp]"
    puts $deck ".param vdd=[dict get $corner vdd]"
    puts $deck [join [lrange $lines 1 end] \n]
    close $deck

    set log [file join $folder run.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$failed || [regexp -line {^\s*(Error|error:|Fatal)} $text line]} {
        error "switches: ngspice failed at $name, see $log"
    }
    return [figures [wrdata::read [file join $folder switches.txt]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    set root [file dirname $here]
    foreach name {numbers wrdata tables} {
        source [file join $here $name.tcl]
    }
    set names [expr {[llength $argv] ? $argv : {ss_cold ff_hot}}]
    set corners [switches::corners [file join $root signoff mesring.limits.toml]]
    foreach name $names {
        if {![dict exists $corners $name]} {
            puts stderr "switches: no corner $name"
            exit 2
        }
        puts "switches: sweeping at $name"
        if {[catch {switches::run $root [dict get $corners $name]} figures]} {
            puts stderr $figures
            exit 1
        }
        dict for {figure value} $figures {
            puts [format "%s %s = %.4g" $name $figure $value]
        }
    }
}
