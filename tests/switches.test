# Switch time constant tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl switches.tcl]

# Sweep columns with the same currents in every switch
proc sweep {currents} {
    dict create top $currents bottom $currents double $currents reset $currents
}

test known-tau {1 uA at 1 mV is 1 kOhm, 1 ns on 1 pF and 2 ns on 2CF} -body {
    set figures [switches::figures [sweep {-1e-6 -1e-6 -1e-6}]]
    list [format %.3f [dict get $figures switch_tau_top_ns]] \
        [format %.3f [dict get $figures switch_tau_double_ns]] \
        [format %.3f [dict get $figures switch_tau_max_ns]]
} -result {1.000 2.000 2.000}

test worst-both-orders {the smaller current sets the resistance wherever it lies} -body {
    list [format %.1f [switches::worstResistance top {-4e-6 -1e-6}]] \
        [format %.1f [switches::worstResistance top {-1e-6 -4e-6}]]
} -result {1000.0 1000.0}

test worst-switch {a slow reset switch sets the worst time constant} -body {
    set columns [sweep {-1e-6 -1e-6}]
    dict set columns reset {-1e-6 -1e-7}
    format %.3f [dict get [switches::figures $columns] switch_tau_max_ns]
} -result 10.000

test switch-off {a switch that carries no current fails} -body {
    switches::worstResistance reset {-1e-6 0.0}
} -returnCodes error -match glob -result {switches: reset carries no current*}

test column-missing {a sweep without the 2CF switch fails} -body {
    set columns [sweep {-1e-6}]
    switches::figures [dict remove $columns double]
} -returnCodes error -result {switches: no currents for double}

test garbled-current {a non-number fails} -body {
    switches::worstResistance top {-1e-6 x}
} -returnCodes error -match glob -result {switches: top: value 1 is not a number*}

test corners-read {corners come from the limits file with their process, supply and temperature} -body {
    set path [makeFile {
kind = "models"
[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20
params = { vcm = 0.54 }

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "row"
} limits.toml]
    set corners [switches::corners $path]
    list [dict keys $corners] [dict get $corners slow process] [dict get $corners fast temp] \
        [dict exists $corners slow params]
} -result {{slow fast} ss 85 0}

cleanupTests
