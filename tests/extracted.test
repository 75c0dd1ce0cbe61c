# Extracted-core guard tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl extracted.tcl]

set core ".subckt resonator VDD VSS\nX0 a b c VSS sg13_lv_nmos w=1u l=1u\n.ends resonator"

test extracted-marked {an extracted core passes, whoever extracted it} -body {
    list [extracted::require "* resonator, extracted by the project\n$core" resonator] \
        [extracted::require "* resonator, extracted by Magic\n$core" resonator]
} -result {resonator resonator}

test extracted-schematic {a schematic core fails} -body {
    extracted::require "* resonator\n$core" resonator
} -returnCodes error -result {extracted: the netlist's resonator is not marked extracted, so it is the schematic}

test extracted-other-cell {a mark on another cell does not count} -body {
    extracted::require "* dac, extracted by the project\n* resonator\n$core" resonator
} -returnCodes error -result {extracted: the netlist's resonator is not marked extracted, so it is the schematic}

test extracted-missing {a netlist without the core fails} -body {
    extracted::require "* resonator, extracted by the project\n.subckt dac A B\n.ends dac" resonator
} -returnCodes error -result {extracted: the netlist has no resonator, so the extracted core is missing}

test extracted-no-file {a missing netlist file fails} -body {
    extracted::require_file /nonexistent/cells.spice resonator
} -returnCodes error -result {extracted: no netlist at /nonexistent/cells.spice}

cleanupTests
