# TOML table reader tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

set text {kind = "models"

[[corner]]
name = "slow"
# a comment
vdd = 1.08
params = { vcm = 0.54 }

[[spec]]
name = "gain"
figure = "ota.dc_gain_db"
min = 60
corners = ["tt"]

[[corner]]
name = "fast"
vdd = 1.32
}

test tables-corners {every table of the header, in order, with its plain keys} -body {
    set path [makeFile $text limits.toml]
    tables::read $path corner
} -result {{name slow vdd 1.08} {name fast vdd 1.32}}

test tables-spec {a row keeps its limit and drops its array} -body {
    set path [makeFile $text limits.toml]
    tables::read $path spec
} -result {{name gain figure ota.dc_gain_db min 60}}

test tables-missing {a file that is not there fails} -body {
    tables::read [file join [temporaryDirectory] none.toml] corner
} -returnCodes error -match glob -result {couldn't open*}

test tables-garbled {a line inside a table that is no key and value fails} -body {
    set path [makeFile "\[\[corner\]\]\nname = \"slow\"\nvdd 1.08\n" garbled.toml]
    tables::read $path corner
} -returnCodes error -result {tables: line 3 of garbled.toml is not a key and value}

cleanupTests
