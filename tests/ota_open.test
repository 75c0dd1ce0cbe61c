# OTA loop opening tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl ota_open.tcl]
source [file join $::root tcl blocks.tcl]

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

# A small opened cell and its wrapper's connections
set cell [join {
    ".subckt cell_open VDD VSS OUTP xa_outp"
    "X1 xa_outp xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u"
    "X2 xa_ctrl OUTP cap_cmim l=8.1u w=8.1u"
    ".ends cell_open"} \n]
set wired {VDD vdd VSS vss OUTP outp xa_outp outp_core xa_ctrl ctrl}

test otaopen-wrap-known {inner nets become ports and every port reaches the wrapper} -body {
    otaopen::wrap $cell cell_open wrapper {vdd vss outp outp_core ctrl} $wired
} -result [join {
    ".subckt cell_open VDD VSS OUTP xa_outp xa_ctrl"
    "X1 xa_outp xa_v1p VDD VDD sg13_lv_pmos w=5u l=0.25u"
    "X2 xa_ctrl OUTP cap_cmim l=8.1u w=8.1u"
    ".ends cell_open"
    ".subckt wrapper vdd vss outp outp_core ctrl"
    "Xcore vdd vss outp outp_core ctrl cell_open"
    ".ends wrapper"} \n]

test otaopen-wrap-shared {several ports may share a wrapper node, in any case} -body {
    lindex [split [otaopen::wrap $cell cell_open wrapper {vdd vss outp held} \
                       {vdd vdd vss vss outp outp XA_OUTP held}] \n] end-1
} -result {Xcore vdd vss outp held cell_open}

test otaopen-wrap-unconnected {a port of the cell left out fails} -body {
    otaopen::wrap $cell cell_open wrapper {vdd vss outp ctrl} {VDD vdd VSS vss OUTP outp xa_ctrl ctrl}
} -returnCodes error -result {otaopen: port xa_outp of cell_open is connected to nothing}

test otaopen-wrap-unused {a wrapper port that no net reaches fails} -body {
    otaopen::wrap $cell cell_open wrapper {vdd vss outp outp_core ctrl sump} $wired
} -returnCodes error -result {otaopen: port sump of wrapper is connected to nothing}

test otaopen-wrap-no-net {a net that the cell lacks fails} -body {
    otaopen::wrap $cell cell_open wrapper {vdd vss outp outp_core ctrl} \
        {VDD vdd VSS vss OUTP outp xa_outp outp_core xa_ctlr ctrl}
} -returnCodes error -result {otaopen: xa_ctlr is no net of cell_open}

test otaopen-wrap-garbled {a node outside the wrapper, a net twice, or an odd list fails} -body {
    list [catch {otaopen::wrap $cell cell_open wrapper {vdd vss outp outp_core} $wired} a] $a \
        [catch {otaopen::wrap $cell cell_open wrapper {vdd vss outp outp_core ctrl} [concat $wired {vdd vss}]} b] $b \
        [catch {otaopen::wrap $cell cell_open wrapper {vdd} {VDD}} c] $c
} -result {1 {otaopen: ctrl is no port of wrapper} 1 {otaopen: vdd is connected twice} 1 {otaopen: the connections are not pairs of net and port}}

test otaopen-deck {the includes follow the title, and without loops the deck says so} -body {
    set template "OTA deck\n.control\nset loops = 1\necho done\n.endc"
    list [otaopen::deck $template h.spice n.spice o.spice 1] [otaopen::deck $template h.spice n.spice o.spice 0]
} -result [list "OTA deck\n.include h.spice\n.include n.spice\n.include o.spice\n.control\nset loops = 1\necho done\n.endc" \
               "OTA deck\n.include h.spice\n.include n.spice\n.include o.spice\n.control\nset loops = 0\necho done\n.endc"]

test otaopen-deck-garbled {a deck without its loops switch, with two, or without a title fails} -body {
    list [catch {otaopen::deck "OTA deck\n.control\n.endc" h n o 0} a] $a \
        [catch {otaopen::deck "OTA deck\nset loops = 1\nset loops = 1\n" h n o 1} b] $b \
        [catch {otaopen::deck ".control\nset loops = 1\n" h n o 1} c] $c
} -result {1 {otaopen: the deck does not set loops exactly once} 1 {otaopen: the deck does not set loops exactly once} 1 {otaopen: the deck has no title line}}

test otaopen-seconds {the children's user and system times add up, in either shell's format} -body {
    list [otaopen::childSeconds "0m0.001000s 0m0.002000s\n2m3.500000s 0m1.250000s\n"] \
        [otaopen::childSeconds "0m0.001s 0m0.002s\n0m10.125s 0m0.375s"]
} -result {124.75 10.5}

test otaopen-seconds-garbled {times without the children's line, or with a strange field, fails} -body {
    list [catch {otaopen::childSeconds "0m0.001s 0m0.002s"} a] [catch {otaopen::childSeconds "0m0s 0m0s\n1.5s 0m0s"} b]
} -result {1 1}

# Runs of a stand-in ngspice, which prints its deck as its log and exits with the status in the deck's folder
set bin [file join [temporaryDirectory] fake_bin]
file mkdir $bin
set handle [open [file join $bin ngspice] w]
puts $handle "#!/bin/sh\ncat \"\$2\"\nexit \$(cat status 2>/dev/null || echo 0)"
close $handle
file attributes [file join $bin ngspice] -permissions 0755
proc fakeRuns {logs} {
    set folders {}
    set index 0
    foreach {log status} $logs {
        set folder [file join [temporaryDirectory] fake_run_[incr index]]
        file delete -force $folder
        file mkdir $folder
        set handle [open [file join $folder ota.sp] w]
        puts $handle $log
        close $handle
        if {$status ne ""} {
            set handle [open [file join $folder status] w]
            puts $handle $status
            close $handle
        }
        lappend folders $folder
    }
    set path $::env(PATH)
    set ::env(PATH) "$::bin:$path"
    set status [catch {otaopen::simulate $folders} result]
    set ::env(PATH) $path
    file delete -force {*}$folders
    set outputs {}
    if {!$status} {
        foreach folder $folders {
            lappend outputs [string trim [dict get $result $folder output]] [string is double -strict [dict get $result $folder cpu_s]]
        }
        set result $outputs
    }
    return [list $status [regsub -all {/\S+/fake_run_} $result {RUN}]]
}

test otaopen-simulate {both runs end and their logs come back} -body {
    fakeRuns {"gain = 1\nota: end of deck" "" "gain = 2\nota: end of deck" ""}
} -result {0 {{gain = 1
ota: end of deck} 1 {gain = 2
ota: end of deck} 1}}

test otaopen-simulate-fails {a failing, erring or truncated run fails once both have ended} -body {
    list [fakeRuns {"ota: end of deck" 3 "ota: end of deck" ""}] \
        [fakeRuns {"ota: end of deck" "" "Error: no such vector\nota: end of deck" ""}] \
        [fakeRuns {"gain = 1" "" "ota: end of deck" ""}]
} -match glob -result {{1 {otaopen: ngspice failed in RUN1: *}} {1 {otaopen: ngspice reported in RUN2: Error: no such vector}} {1 {otaopen: ngspice stopped before the end of the deck in RUN1}}}

# Figures of the two OTAs
set otaA {dc_gain_db 77.9 pm_diff_deg 67.6 noise_out_uv_estimate 61.2}
set otaB {dc_gain_db 75.1 pm_diff_deg 70.3 noise_out_uv_estimate 64.8}

test otaopen-worse {the lower gain and margin and the higher noise are taken, in both orders} -body {
    set names {dc_gain_db pm_diff_deg noise_out_uv_estimate}
    list [otaopen::worse $otaA $otaB $names] [otaopen::worse $otaB $otaA $names]
} -result {{dc_gain_db 75.1 pm_diff_deg 67.6 noise_out_uv_estimate 64.8} {dc_gain_db 75.1 pm_diff_deg 67.6 noise_out_uv_estimate 64.8}}

test otaopen-worse-signs {negative margins and noise in another notation are compared as numbers} -body {
    otaopen::worse {pm_cm_deg -12.5 noise_in_nv_estimate 2.1e1} {pm_cm_deg -3 noise_in_nv_estimate 20.9} \
        {pm_cm_deg noise_in_nv_estimate}
} -result {pm_cm_deg -12.5 noise_in_nv_estimate 2.1e1}

test otaopen-worse-missing {a figure that one OTA lacks fails, in either place} -body {
    list [catch {otaopen::worse $otaA {dc_gain_db 75.1} {dc_gain_db pm_diff_deg}} a] $a \
        [catch {otaopen::worse {} $otaB {dc_gain_db}} b] $b
} -result {1 {otaopen: OTA B has no pm_diff_deg} 1 {otaopen: OTA A has no dc_gain_db}}

test otaopen-worse-garbled {a figure that is no number, or a name with no known worse way, fails} -body {
    list [catch {otaopen::worse {dc_gain_db 77.9} {dc_gain_db nan(x)} {dc_gain_db}} a] $a \
        [catch {otaopen::worse {area 1} {area 2} {area}} b] $b
} -result {1 {otaopen: OTA B's dc_gain_db is not a number: 'nan(x)'} 1 {otaopen: no worse way is known for area}}

test otaopen-extracted-both {each OTA's moves and connections fit the merged extraction} -constraints extracted -body {
    set handle [open [file join $::root build extracted resonator_merged.spice] r]
    set text [read $handle]
    close $handle
    set result {}
    dict for {ota setup} $otaopen::otas {
        set cut [otaopen::cut $text resonator resonator_open [dict get $setup moves]]
        set wrapped [split [otaopen::wrap [dict get $cut text] resonator_open ota_open $otaopen::ports \
                                [dict get $setup connections]] \n]
        set core [regexp -all -inline {\S+} [lindex $wrapped end-1]]
        lappend result $ota [lrange [dict get $cut moved] 0 end-1] \
            [llength [lrange $core 1 end-1]] [lrange $core 8 11] [lrange $core 42 45]
    }
    set result
} -result {a {1 1 1 1 1 1 1} 65 {p1 p1b p2 p2b} {outp outn peer_outp peer_outn} b {1 1 1 1 1 1 1} 65 {p2 p2b p1 p1b} {peer_outp peer_outn outp outn}}

file delete -force $bin
cleanupTests
