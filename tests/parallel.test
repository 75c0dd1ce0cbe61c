# Parallel-finger merge tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl parallel.tcl]

# A subcircuit around the given device lines
proc cell {args} {
    return ".subckt core A B G VSS\n[join $args \n]\n.ends core"
}

test parallel-number {scale suffixes, meg before m, and a plain exponent} -body {
    list [parallel::number 0.34p] [parallel::number 2.5Meg] [parallel::number 3m] [parallel::number 1e-6]
} -result {3.4e-13 2500000.0 0.003 1e-6}

test parallel-two {two fingers become one instance of twice the width, ng=2, with their total areas and perimeters} -body {
    parallel::merge [cell \
        "X1 A G B VSS sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=0.5u" \
        "X2 A G B VSS sg13_lv_nmos ad=0.4p pd=3u as=0.8p ps=6u w=1u l=0.5u"]
} -result ".subckt core A B G VSS\nX1 A G B VSS sg13_lv_nmos ad=6e-13 pd=5e-06 as=1.2e-12 ps=1e-05 w=2e-06 l=0.5u ng=2\n.ends core"

test parallel-swapped {a finger drawn source for drain joins with its areas exchanged, in either order} -body {
    list [parallel::merge [cell \
        "X1 A G B VSS sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=0.5u" \
        "X2 B G A VSS sg13_lv_nmos ad=0.8p pd=6u as=0.4p ps=3u w=1u l=0.5u"]] \
        [parallel::merge [cell \
        "X2 B G A VSS sg13_lv_nmos ad=0.8p pd=6u as=0.4p ps=3u w=1u l=0.5u" \
        "X1 A G B VSS sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=0.5u"]]
} -result [list ".subckt core A B G VSS\nX1 A G B VSS sg13_lv_nmos ad=6e-13 pd=5e-06 as=1.2e-12 ps=1e-05 w=2e-06 l=0.5u ng=2\n.ends core" \
               ".subckt core A B G VSS\nX2 A G B VSS sg13_lv_nmos w=2e-06 l=0.5u ad=6e-13 as=1.2e-12 pd=5e-06 ps=1e-05 ng=2\n.ends core"]

test parallel-multiplied {a finger that already has m counts m times in the width, the fingers and the areas} -body {
    parallel::merge [cell \
        "X1 A G B VSS sg13_lv_pmos as=0.3p w=2u l=1u m=3" \
        "X2 A G B VSS sg13_lv_pmos as=0.7p w=2u l=1u"]
} -result ".subckt core A B G VSS\nX1 A G B VSS sg13_lv_pmos as=1.6e-12 w=8e-06 l=1u ng=4\n.ends core"

test parallel-apart {other sizes, gates, models or nets stay apart, and other lines pass} -body {
    parallel::merge [cell \
        "X1 A G B VSS sg13_lv_nmos w=1u l=0.5u" \
        "X2 A G B VSS sg13_lv_nmos w=1u l=0.6u" \
        "X3 A G B VSS sg13_lv_nmos w=2u l=0.5u" \
        "X4 A B G VSS sg13_lv_nmos w=1u l=0.5u" \
        "X5 A G B VSS sg13_lv_pmos w=1u l=0.5u" \
        "X6 A G B A sg13_lv_nmos w=1u l=0.5u" \
        "X7 A B cap_cmim l=8u w=8u" \
        "C1 A B 1f"]
} -result [cell \
        "X1 A G B VSS sg13_lv_nmos w=1u l=0.5u" \
        "X2 A G B VSS sg13_lv_nmos w=1u l=0.6u" \
        "X3 A G B VSS sg13_lv_nmos w=2u l=0.5u" \
        "X4 A B G VSS sg13_lv_nmos w=1u l=0.5u" \
        "X5 A G B VSS sg13_lv_pmos w=1u l=0.5u" \
        "X6 A G B A sg13_lv_nmos w=1u l=0.5u" \
        "X7 A B cap_cmim l=8u w=8u" \
        "C1 A B 1f"]

test parallel-same-value {sizes that differ only in how they are written merge} -body {
    parallel::merge [cell "X1 A G B VSS sg13_lv_nmos w=1u l=0.5u" "X2 A G B VSS sg13_lv_nmos w=1e-6 l=500n"]
} -result ".subckt core A B G VSS\nX1 A G B VSS sg13_lv_nmos w=2e-06 l=0.5u ng=2\n.ends core"

test parallel-continuation {continuation lines are joined first} -body {
    parallel::merge ".subckt core A B G VSS\nX1 A G B VSS sg13_lv_nmos\n+ w=1u l=0.5u\nX2 A G B VSS sg13_lv_nmos w=1u l=0.5u\n.ends core"
} -result ".subckt core A B G VSS\nX1 A G B VSS sg13_lv_nmos w=2e-06 l=0.5u ng=2\n.ends core"

test parallel-fingered {members of two fingers each add their fingers, and the width is the total} -body {
    parallel::merge [cell \
        "X1 A G B VSS sg13_lv_nmos as=1p w=4u l=0.5u ng=2" \
        "X2 A G B VSS sg13_lv_nmos as=3p w=4u l=0.5u ng=2" \
        "X3 A G B VSS sg13_lv_nmos as=2p w=4u l=0.5u ng=2"]
} -result ".subckt core A B G VSS\nX1 A G B VSS sg13_lv_nmos as=6e-12 w=1.2e-05 l=0.5u ng=6\n.ends core"

test parallel-fraction {fingers that add up to no whole number fail} -body {
    parallel::merge [cell "X1 A G B VSS sg13_lv_nmos w=1u l=0.5u m=0.5" "X2 A G B VSS sg13_lv_nmos w=1u l=0.5u"]
} -returnCodes error -result {parallel: the fingers of X1 add up to 1.5, no whole number}

test parallel-empty {an empty netlist fails} -body {
    parallel::merge "  \n"
} -returnCodes error -result {parallel: the netlist is empty}

test parallel-none {a netlist with no transistor fails} -body {
    parallel::merge [cell "C1 A B 1f"]
} -returnCodes error -result {parallel: no transistor of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos in any subcircuit}

test parallel-cut {a subcircuit cut before its .ends fails} -body {
    parallel::merge ".subckt core A B G VSS\nX1 A G B VSS sg13_lv_nmos w=1u l=0.5u"
} -returnCodes error -result {parallel: the last .subckt has no .ends}

test parallel-garbled {a garbled size fails} -body {
    parallel::merge [cell "X1 A G B VSS sg13_lv_nmos w=1u l=0.5u" "X2 A G B VSS sg13_lv_nmos w=1u l=half"]
} -returnCodes error -result {parallel: 'half' is not a number}

test parallel-no-width {a transistor with no w fails} -body {
    parallel::merge [cell "X1 A G B VSS sg13_lv_nmos l=0.5u"]
} -returnCodes error -result {parallel: no w in: X1 A G B VSS sg13_lv_nmos l=0.5u}

test parallel-partial-areas {areas on some fingers only fail} -body {
    parallel::merge [cell "X1 A G B VSS sg13_lv_nmos as=1p w=1u l=0.5u" "X2 A G B VSS sg13_lv_nmos w=1u l=0.5u"]
} -returnCodes error -result {parallel: as is on some of the parallel fingers of X1 and not on others}

test parallel-count {transistors are counted inside subcircuits only, before and after a merge} -body {
    set text "X9 A G B VSS sg13_lv_nmos w=1u l=0.5u\n[cell {X1 A G B VSS sg13_lv_nmos w=1u l=0.5u} {X2 B G A VSS sg13_lv_nmos w=1u l=0.5u} {X3 A B G VSS sg13_lv_pmos w=1u l=0.5u} {C1 A B 1f}]"
    list [parallel::count $text] [parallel::count [parallel::merge $text]]
} -result {3 2}

cleanupTests
