# CIF reader tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl cif.tcl]

# Wrap statements in one symbol at Magic's scale of 1/20 centimicron, and call it
proc symbol {body} {
    return "( @@tool : Magic );\nDS 1 1 20;\n9 top;\n$body\nDF;\nC 1;\nEnd\n"
}

test cif-box {a box off its centre comes out in um, x along its length} -body {
    cif::parse [symbol "L MET1;\n    B 4000 2000 10000 6000;"]
} -result {MET1 {{box 4.0 2.5 6.0 3.5}}}

test cif-scale {the symbol's scale and the top level's centimicrons both apply} -body {
    list [cif::parse "DS 1 2 1;\nL POLY;\nB 40 20 100 60;\nDF;\nC 1;\nE"] \
        [cif::parse "L POLY;\nB 400 200 1000 600;\nE"]
} -result {{POLY {{box 1.6 1.0 2.4 1.4}}} {POLY {{box 8.0 5.0 12.0 7.0}}}}

test cif-direction {a box along y swaps its length and width} -body {
    cif::parse [symbol "L MET2;\nB 4000 2000 10000 6000 0 1;"]
} -result {MET2 {{box 4.5 2.0 5.5 4.0}}}

test cif-polygon {a polygon keeps its points in order} -body {
    cif::parse [symbol "L MIM;\nP 0 0 4000 0 4000 2000 0 6000;"]
} -result {MIM {{polygon 0.0 0.0 2.0 0.0 2.0 1.0 0.0 3.0}}}

test cif-layers {labels and comments are skipped and each layer keeps its shapes} -body {
    cif::parse [symbol "L DIFF;\nB 200 200 100 100;\n94 VDD 100 100 MET1TXT;\n(a (nested) comment);\nL MET1;\nB 200 200 300 100;\nL DIFF;\nB 200 200 500 100;"]
} -result {DIFF {{box 0.0 0.0 0.1 0.1} {box 0.2 0.0 0.3 0.1}} MET1 {{box 0.1 0.0 0.2 0.1}}}

test cif-extent {the extent spans every layer} -body {
    cif::extent {DIFF {{box 0.0 0.5 1.0 1.5}} MIM {{polygon -2.0 0.0 3.0 0.0 3.0 4.0}}}
} -result {-2.0 0.0 3.0 4.0}

test cif-empty {an empty text fails} -body {
    cif::parse ""
} -returnCodes error -result {cif: the text has no End, so it may be cut short}

test cif-uncalled {a symbol that is never called places nothing} -body {
    cif::parse "DS 1 1 20;\nL MET1;\nB 4000 2000 10000 6000;\nDF;\nE"
} -returnCodes error -result {cif: no shapes are placed}

test cif-cut {a text cut short in a symbol fails} -body {
    cif::parse "DS 1 1 20;\nL MET1;\nB 4000 2000 10000 6000;\n"
} -returnCodes error -result {cif: symbol 1 is never closed}

test cif-garbled-number {a garbled number fails} -body {
    cif::parse [symbol "L MET1;\nB 4000 2000 10x00 6000;"]
} -returnCodes error -result {cif: 'B 4000 2000 10x00 6000' has a non-integer value '10x00'}

test cif-garbled-box {a box short of a value fails} -body {
    cif::parse [symbol "L MET1;\nB 4000 2000 10000;"]
} -returnCodes error -result {cif: 'B 4000 2000 10000' is no box}

test cif-garbled-text {text that is not CIF fails} -body {
    cif::parse "GDSII binary\x00\x06;\nE"
} -returnCodes error -match glob -result {cif: statement 1 is not CIF: *}

test cif-no-layer {a shape before any layer fails} -body {
    cif::parse [symbol "B 4000 2000 10000 6000;"]
} -returnCodes error -result {cif: 'B 4000 2000 10000 6000' comes before any layer}

test cif-not-flat {a symbol that calls another fails} -body {
    cif::parse "DS 1 1 20;\nL MET1;\nB 2 2 1 1;\nDF;\nDS 2 1 20;\nC 1;\nDF;\nC 2;\nE"
} -returnCodes error -result {cif: symbol 2 calls symbol 1, so the CIF is not flat}

cleanupTests
