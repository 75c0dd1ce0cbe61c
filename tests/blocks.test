# Block bench helper tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl blocks.tcl]

set ::text "bench title\n.include \$ROOT/cells/a.sp\n.param n=32\n.end"

test deck-layout {the title stays first and the corner's files follow it} -body {
    split [blocks::deck $::text /project header.spice cells.spice std.spice] \n
} -result {{bench title} {.include header.spice} {.include cells.spice} {.include std.spice} {.include /project/cells/a.sp} {.param n=32} .end}

test deck-substitution {a substitution replaces its one occurrence} -body {
    lindex [split [blocks::deck $::text /p h c s {n=32 n=8}] \n] 5
} -result {.param n=8}

test deck-substitution-missing {a substitution that is not found fails} -body {
    blocks::deck $::text /p h c s {n=16 n=8}
} -returnCodes error -result {blocks: 'n=16' does not occur exactly once in the deck}

test deck-substitution-twice {a substitution found twice fails} -body {
    blocks::deck "title\nx=1\nx=1" /p h c s {x=1 x=2}
} -returnCodes error -result {blocks: 'x=1' does not occur exactly once in the deck}

test deck-no-title {a deck that starts with a card fails} -body {
    blocks::deck ".include a.sp\n.end" /p h c s
} -returnCodes error -result {blocks: the deck has no title line}

test figures-found {required figures are read and others ignored} -body {
    blocks::figures "ota: states\ndc_gain_db = 78.6\nother = 1\noffset_mv = -0.25\n" {offset_mv dc_gain_db}
} -result {dc_gain_db 78.6 offset_mv -0.25}

test figures-missing {a figure that is not printed fails} -body {
    blocks::figures "dc_gain_db = 78.6\n" {dc_gain_db delay_ns}
} -returnCodes error -result {blocks: the bench printed no delay_ns}

test figures-garbled {a figure that is not a number fails} -body {
    blocks::figures "delay_ns = 0.4x\n" {delay_ns}
} -returnCodes error -result {blocks: delay_ns is not a number: '0.4x'}

test figures-twice {a figure printed twice fails} -body {
    blocks::figures "delay_ns = 0.4\ndelay_ns = 0.5\n" {delay_ns}
} -returnCodes error -result {blocks: delay_ns is printed twice}

test sampled-noise {6 kT/C on 1 pF at 27 C is 157.7 uV, less when cold} -body {
    list [format %.1f [expr {[blocks::sampledNoise 27] * 1e6}]] \
        [expr {[blocks::sampledNoise -20] < [blocks::sampledNoise 85]}]
} -result {157.7 1}

set ::header "* ss_cold\n.lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n.lib /k/cornerCAP.lib cap_wcs\n.lib /k/cornerHBT.lib hbt_wcs\n.lib /k/cornerDIO.lib dio_ss\n.option seed=1 \n.temp -20"

test mismatch-header {each MOS, resistor, capacitor and HBT section takes its mismatch twin, the diodes and seed stay} -body {
    split [blocks::mismatchHeader $::header] \n
} -result {{* ss_cold} {.lib /k/cornerMOSlv.lib mos_ss_mismatch} {.lib /k/cornerMOShv.lib mos_ss_mismatch} {.lib /k/cornerRES.lib res_wcs_mismatch} {.lib /k/cornerCAP.lib cap_wcs_mismatch} {.lib /k/cornerHBT.lib hbt_wcs_mismatch} {.lib /k/cornerDIO.lib dio_ss} {.option seed=1 } {.temp -20}}

test mismatch-header-typical {a typical header maps to the typical twins, and a mismatch header stays as it is} -body {
    set typical "* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerRES.lib res_typ\n.option seed=3"
    list [blocks::mismatchHeader $typical] [blocks::mismatchHeader [blocks::mismatchHeader $typical]]
} -result [list "* tt\n.lib /k/cornerMOSlv.lib mos_tt_mismatch\n.lib /k/cornerRES.lib res_typ_mismatch\n.option seed=3" \
               "* tt\n.lib /k/cornerMOSlv.lib mos_tt_mismatch\n.lib /k/cornerRES.lib res_typ_mismatch\n.option seed=3"]

test mismatch-header-no-mos {a header with no MOS section fails} -body {
    blocks::mismatchHeader "* tt\n.lib /k/cornerRES.lib res_typ\n.option seed=1"
} -returnCodes error -result {blocks: the header selects no MOS section}

test mismatch-header-no-seed {a header with no seed fails} -body {
    blocks::mismatchHeader "* tt\n.lib /k/cornerMOSlv.lib mos_tt"
} -returnCodes error -result {blocks: the header sets no seed}

test mismatch-header-stat {a header that already draws process statistics fails} -body {
    blocks::mismatchHeader "* tt\n.lib /k/cornerMOSlv.lib mos_tt_stat\n.option seed=1"
} -returnCodes error -result {blocks: the header already draws process statistics: .lib /k/cornerMOSlv.lib mos_tt_stat}

cleanupTests
