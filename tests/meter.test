# Supply meter tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl meter.tcl]

set cell {* two blocks
.subckt pair VDD VSS A Y
Xfirst VDD VSS A mid inverter w=2u
Xsecond VDD VSS mid
+ Y inverter
XW0 mid VSS cparasitic c=10f
.ends pair
}

test meter-lift {ports map to the top, inner nets get the prefix and each supply its meter} -body {
    lassign [meter::lift $cell pair {VDD 0 in out} VDD top] lines meters
    list $lines $meters
} -result {{{xtop_first top_feed_first 0 in top_mid inverter w=2u} {vtop_meter_first top_feed_first vdd 0} {xtop_second top_feed_second 0 top_mid out inverter} {vtop_meter_second top_feed_second vdd 0} {xtop_w0 top_mid 0 cparasitic c=10f}} {{vtop_meter_first inverter} {vtop_meter_second inverter}}}

test meter-supply {the named supply is the one metered, not the first port} -body {
    lassign [meter::lift $cell pair {vdd gnd in out} VSS top] lines meters
    lindex $lines 0
} -result {xtop_first vdd top_feed_first in top_mid inverter w=2u}

test meter-missing {a cell that is not in the text fails} -body {
    meter::lift $cell triple {VDD 0 in out} VDD top
} -returnCodes error -result {meter: no cell triple in the netlist}

test meter-unended {a cell cut off before .ends fails} -body {
    meter::lift [string range $cell 0 [string first .ends $cell]-1] pair {VDD 0 in out} VDD top
} -returnCodes error -result {meter: cell pair has no .ends}

test meter-connections {a wrong count of connections fails} -body {
    meter::lift $cell pair {VDD 0 in} VDD top
} -returnCodes error -result {meter: pair has 4 ports, 3 connections given}

test meter-element {a device that is not an instance fails} -body {
    meter::lift ".subckt pair VDD VSS A Y\nR1 A Y 1k\n.ends" pair {VDD 0 in out} VDD top
} -returnCodes error -result {meter: r1 in pair is not a subcircuit instance}

cleanupTests
