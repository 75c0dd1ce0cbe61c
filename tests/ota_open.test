# OTA loop opening tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl ota_open.tcl]

# A flat core around the given lines, with one OTA under the prefix xa
proc core {args} {
    return [join [list "* extracted" ".subckt core VDD VSS OUTP OUTN SUM" {*}$args ".ends core" \
                      ".subckt other A B" "X1 A B cap_cmim l=5u w=5u" ".ends other"] \n]
}

# The output stage of side p, as the bench moves it
set stage {
    {OUTP xa_v1p xa_outp}
    {OUTP xa_ngp xa_outp}
    {OUTP xa_xp xa_outp}
}

# The known stage: output devices, Miller capacitor, sense capacitor, switch and wire capacitors
set known [core \
    "X1 OUTP xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u m=8" \
    "X2 VSS xa_ngp OUTP VSS sg13_lv_nmos w=2.5u l=0.25u m=8" \
    "X3 xa_xp OUTP cap_cmim l=16.3u w=16.3u" \
    "X4 xa_ctrl OUTP cap_cmim l=8.1u w=8.1u" \
    "X5 OUTP P1 bdn VSS sg13_lv_nmos w=10u l=0.5u" \
    "X6 SUM OUTP cap_cmim l=18.2u w=18.2u" \
    "C1 OUTP xa_v1p 1.5f" \
    "C2 OUTP VSS 100f" \
    "X7 OUTN xa_v1n VDD VDD sg13_lv_pmos w=5u l=0.25u m=8"]

test otaopen-known {the output devices and the Miller plate move, the loads and wire capacitors stay} -body {
    dict get [otaopen::cut $known core core_open $stage] text
} -result [join {
    ".subckt core_open VDD VSS OUTP OUTN SUM xa_outp"
    "X1 xa_outp xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u m=8"
    "X2 VSS xa_ngp xa_outp VSS sg13_lv_nmos w=2.5u l=0.25u m=8"
    "X3 xa_xp xa_outp cap_cmim l=16.3u w=16.3u"
    "X4 xa_ctrl OUTP cap_cmim l=8.1u w=8.1u"
    "X5 OUTP P1 bdn VSS sg13_lv_nmos w=10u l=0.5u"
    "X6 SUM OUTP cap_cmim l=18.2u w=18.2u"
    "C1 OUTP xa_v1p 1.5f"
    "C2 OUTP VSS 100f"
    "X7 OUTN xa_v1n VDD VDD sg13_lv_pmos w=5u l=0.25u m=8"
    ".ends core_open"} \n]

test otaopen-counts {each move counts its terminals, every finger of an unmerged device included} -body {
    set text [core \
        "X1 OUTP xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u" \
        "X2 VDD xa_v1p OUTP VDD sg13_lv_pmos w=5u l=0.25u" \
        "X3 OUTP xa_ngp VSS VSS sg13_lv_nmos w=2.5u l=0.25u" \
        "X4 xa_xp OUTP cap_cmim l=16.3u w=16.3u"]
    dict get [otaopen::cut $text core core_open $stage] moved
} -result {2 1 1}

test otaopen-pattern {a glob pattern picks every device on a net of the OTA, and the new ports keep their order} -body {
    set text [core \
        "X1 OUTP xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u" \
        "X2 xa_s1 P1B OUTP VDD sg13_lv_pmos w=0.5u l=0.13u" \
        "X3 bdn P1B OUTP VDD sg13_lv_pmos w=10u l=0.3u" \
        "C1 xa_v1p VDD 2f"]
    set result [otaopen::cut $text core core_open {{OUTP xa_v1p xa_outp} {VDD xa_* xa_vdd}}]
    list [dict get $result moved] [dict get $result text]
} -result [list {1 3} [join {
    ".subckt core_open VDD VSS OUTP OUTN SUM xa_outp xa_vdd"
    "X1 xa_outp xa_v1p xa_vdd xa_vdd sg13_lv_pmos w=5u l=0.25u"
    "X2 xa_s1 P1B OUTP xa_vdd sg13_lv_pmos w=0.5u l=0.13u"
    "X3 bdn P1B OUTP VDD sg13_lv_pmos w=10u l=0.3u"
    "C1 xa_v1p VDD 2f"
    ".ends core_open"} \n]]

test otaopen-wrong-output {an output device drawn onto the other output leaves its move empty and fails} -body {
    set text [core \
        "X1 OUTP xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u m=8" \
        "X2 VSS xa_ngp OUTN VSS sg13_lv_nmos w=2.5u l=0.25u m=8" \
        "X3 xa_xp OUTP cap_cmim l=16.3u w=16.3u"]
    otaopen::cut $text core core_open $stage
} -returnCodes error -result {otaopen: no device of core joins OUTP to xa_ngp}

test otaopen-schematic {a hierarchical schematic has no flat stage to move and fails} -body {
    set text [core "XOTAA VDD VSS SUM SUM OUTP OUTN ota"]
    otaopen::cut $text core core_open $stage
} -returnCodes error -result {otaopen: no device of core joins OUTP to xa_v1p}

test otaopen-wire-only {a wire capacitor alone between the net and the inner net is not a device} -body {
    otaopen::cut [core "C1 OUTP xa_v1p 1.5f"] core core_open {{OUTP xa_v1p xa_outp}}
} -returnCodes error -result {otaopen: no device of core joins OUTP to xa_v1p}

test otaopen-missing-cell {a netlist without the cell fails} -body {
    otaopen::cut [core] resonator resonator_open $stage
} -returnCodes error -result {otaopen: no subcircuit resonator in the netlist}

test otaopen-empty {an empty netlist fails} -body {
    otaopen::cut "" core core_open $stage
} -returnCodes error -result {otaopen: no subcircuit core in the netlist}

test otaopen-no-ends {a cell cut short fails} -body {
    otaopen::cut ".subckt core VDD OUTP\nX1 OUTP xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u" \
        core core_open $stage
} -returnCodes error -result {otaopen: core has no .ends}

test otaopen-twice {a cell defined twice fails} -body {
    otaopen::cut "[core]\n[core]" core core_open $stage
} -returnCodes error -result {otaopen: core is defined twice}

test otaopen-garbled {a device line with a broken parameter or too few nodes fails} -body {
    list [catch {otaopen::cut [core "X1 OUTP xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u 8"] core core_open $stage} a] $a \
        [catch {otaopen::cut [core "X1 OUTP cap_cmim l=5u w=5u"] core core_open $stage} b] $b
} -result {1 {otaopen: '8' is no key=value in: X1 OUTP xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u 8} 1 {otaopen: too few nodes in: X1 OUTP cap_cmim l=5u w=5u}}

test otaopen-continuation {continuation lines are joined, and a netlist opening with one fails} -body {
    set text ".subckt core VDD OUTP\nX1 OUTP xa_v1p VDD VDD sg13_lv_pmos\n+ w=5u l=0.25u\n.ends"
    list [dict get [otaopen::cut $text core core_open {{OUTP xa_v1p xa_outp}}] text] \
        [catch {otaopen::cut "+ w=5u\n$text" core core_open $stage} message] $message
} -result [list ".subckt core_open VDD OUTP xa_outp\nX1 xa_outp xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u\n.ends core_open" \
               1 {otaopen: the netlist opens with a continuation line}]

test otaopen-node-taken {a new node that the cell already uses fails} -body {
    otaopen::cut $known core core_open {{OUTP xa_v1p SUM}}
} -returnCodes error -result {otaopen: SUM is already a net of core}

# The merged extraction, when the build has made it
testConstraint extracted [file exists [file join $::root build extracted resonator_merged.spice]]

test otaopen-extracted {each move finds OTA A's stage in the merged extraction, and OTA B stays} -constraints extracted -body {
    set handle [open [file join $::root build extracted resonator_merged.spice] r]
    set text [read $handle]
    close $handle
    set result [otaopen::cut $text resonator resonator_open {
        {OUTAP xotaa_xamplifier_v1p xotaa_outp}
        {OUTAP xotaa_xamplifier_ngp xotaa_outp}
        {OUTAP xotaa_xamplifier_xp xotaa_outp}
        {OUTAN xotaa_xamplifier_v1n xotaa_outn}
        {OUTAN xotaa_xamplifier_ngn xotaa_outn}
        {OUTAN xotaa_xamplifier_xn xotaa_outn}
    }]
    set open [split [dict get $result text] \n]
    list [dict get $result moved] \
        [llength [lsearch -all -regexp $open {^X.* (xotaa_xamplifier_(v1|ng|x)[pn] .*OUTA[PN]|OUTA[PN] .*xotaa_xamplifier_(v1|ng|x)[pn]) }]] \
        [llength [lsearch -all -regexp $open {^X.* xotaa_outp }]] [llength [lsearch -all -regexp $open {^X.* xotaa_outn }]] \
        [llength [lsearch -all -regexp $open {^X\S+ xotaa_ctrl OUTA[PN] cap_cmim}]] \
        [llength [lsearch -all -regexp $open {^X\S+ OUTBP xotab_xamplifier_v1p VDD VDD sg13_lv_pmos}]]
} -result {{1 1 1 1 1 1} 0 3 3 2 1}

cleanupTests
