# Crossing table tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root tcl crossings.tcl]

# Signoff's two files for two rows at two crossings, one row missed
set table [join {
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    "|---|---|---|---|---|---|---|---|"
    "| Comparator delay | at most 10 | 1.0568 | ns | ss_cold | 0.35803 | 1.0568 | met on the schematic |"
    "| Path A \\| B radius | at least 0.995, at most 1.005 | 0.9921 |  | ff_hot | 0.9921 | 0.9988 | missed |"
} \n]\n
set csv [join {
    "row,where,value,unit,netlist"
    "comparator_delay,ss_cold,1.05676,ns,schematic"
    "comparator_delay,ff_hot,0.358035,ns,schematic"
    "pole_radius_a,ss_cold,0.9988,,configured"
    "pole_radius_a,ff_hot,0.9921,,configured"
} \r\n]\r\n

test crossings-verdicts {each row keeps signoff's cells, with an escaped bar inside one} -body {
    set rows [crossings::verdicts [makeFile $table table.md]]
    list [llength $rows] [dict get [lindex $rows 0] Worst] [dict get [lindex $rows 1] Row] \
        [dict get [lindex $rows 1] Unit] [dict get [lindex $rows 1] Status]
} -result {2 1.0568 {Path A | B radius} {} missed}

test crossings-verdict-table {one line a row in signoff's columns} -body {
    crossings::verdictTable [lrange [crossings::verdicts [makeFile $table table.md]] 1 1]
} -result {.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Path A | B radius
     - at least 0.995, at most 1.005
     - 0.9921
     -
     - ff_hot
     - 0.9921
     - 0.9988
     - missed}

test crossings-verdicts-header {a table that is not signoff's fails} -body {
    crossings::verdicts [makeFile "| Figure | Limit |\n|---|---|\n| a | b |\n" table.md]
} -returnCodes error -result {crossings: table.md does not begin with signoff's table header}

test crossings-verdicts-garbled {a row with a cell missing fails} -body {
    set cut [string map {"| 0.9988 | missed |" "| missed |"} $table]
    crossings::verdicts [makeFile $cut table.md]
} -returnCodes error -result {crossings: line 4 of table.md is not a row of signoff's table}

test crossings-verdicts-empty {a table with no rows fails} -body {
    crossings::verdicts [makeFile [join [lrange [split $table \n] 0 1] \n] table.md]
} -returnCodes error -result {crossings: table.md holds no rows, so signoff judged nothing}

test crossings-verdicts-missing {a run that left no table fails} -body {
    crossings::verdicts [file join [temporaryDirectory] none table.md]
} -returnCodes error -match glob -result {couldn't open*}

test crossings-fields {quoted fields keep their commas and doubled quotes} -body {
    crossings::fields {a,"tt, vdd=1.0","say ""hi""",,1e-3}
} -result {a {tt, vdd=1.0} {say "hi"} {} 1e-3}

test crossings-fields-garbled {a quote that is not closed fails} -body {
    crossings::fields {a,"tt,1}
} -returnCodes error -result {a quote is not closed}

test crossings-values {each row has its unit and its value at each crossing, in order} -body {
    crossings::values [makeFile $csv values.csv]
} -result {comparator_delay {unit ns values {ss_cold 1.05676 ff_hot 0.358035}} pole_radius_a {unit {} values {ss_cold 0.9988 ff_hot 0.9921}}}

test crossings-value-table {one line a row, one column a crossing, with a gap named} -body {
    set values [crossings::values [makeFile $csv values.csv]]
    dict set values switches.switch_tau_max_ns unit ns
    dict set values switches.switch_tau_max_ns values ff_hot 3.91612
    crossings::valueTable $values
} -result {.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ss_cold
     - ff_hot
   * - comparator_delay
     - ns
     - 1.0568
     - 0.35803
   * - pole_radius_a
     -
     - 0.9988
     - 0.9921
   * - switches.switch_tau_max_ns
     - ns
     - no value
     - 3.9161}

test crossings-value-order {the given places come first and in their order} -body {
    set values [crossings::values [makeFile $csv values.csv]]
    lrange [split [crossings::valueTable $values {ff_hot tt}] \n] 3 8
} -result {{   * - Row} {     - Unit} {     - ff_hot} {     - tt} {     - ss_cold} {   * - comparator_delay}}

test crossings-values-number {a value that is no number fails} -body {
    crossings::values [makeFile [string map {0.358035 n/a} $csv] values.csv]
} -returnCodes error -result {crossings: line 3 of values.csv has no row, place or number}

test crossings-values-fields {a line with a field missing fails} -body {
    crossings::values [makeFile [string map {,0.9921,,configured ,0.9921,configured} $csv] values.csv]
} -returnCodes error -result {crossings: line 5 of values.csv is not a row of 5 fields}

test crossings-values-header {a file without signoff's header fails} -body {
    crossings::values [makeFile "figure,corner,value\na,tt,1\n" values.csv]
} -returnCodes error -result {crossings: values.csv does not begin with signoff's header row,where,value,unit,netlist}

test crossings-values-twice {a row at one crossing twice fails} -body {
    crossings::values [makeFile "${csv}comparator_delay,ff_hot,0.4,ns,schematic\r\n" values.csv]
} -returnCodes error -result {crossings: line 6 of values.csv gives comparator_delay at ff_hot a second time}

test crossings-values-empty {a file with the header alone fails} -body {
    crossings::values [makeFile "row,where,value,unit,netlist\r\n" values.csv]
} -returnCodes error -result {crossings: values.csv holds no values}

test crossings-values-missing {a run that left no values fails} -body {
    crossings::values [file join [temporaryDirectory] none values.csv]
} -returnCodes error -match glob -result {couldn't open*}

test crossings-splice {the part replaces what stood between the markers} -body {
    crossings::splice "Intro\n\n.. crossings table start\n\nold\n\n.. crossings table end\n\nAfter" new
} -result "Intro\n\n.. crossings table start\n\nnew\n\n.. crossings table end\n\nAfter"

test crossings-no-markers {notes without markers fail} -body {
    crossings::splice "Intro only" new
} -returnCodes error -result {crossings: the notes have no pair of crossings table markers}

cleanupTests
