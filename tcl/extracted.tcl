# The whole-circuit benches simulate the drawn core: its netlist must be the extracted one
#
# signoff writes each cell's netlist under a comment line that says where it came from, such as
# "* resonator, extracted by the project"; a schematic has none. A bench whose core is missing or
# comes from the schematic stops.

namespace eval ::extracted {}

# Fail unless the netlist text defines the cell and marks it extracted
proc ::extracted::require {text cell} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
        error "extracted: the netlist has no $cell, so the extracted core is missing"
    }
    if {![regexp -nocase -line "^\\*\\s*$cell, extracted by " $text]} {
        error "extracted: the netlist's $cell is not marked extracted, so it is the schematic"
    }
    return $cell
}

# The same for a netlist file
proc ::extracted::require_file {path cell} {
    if {![file readable $path]} {
        error "extracted: no netlist at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [require $text $cell]
}
