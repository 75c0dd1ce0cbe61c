# Crossing table

namespace eval ::crossings {
    variable verdictHeader {Row Limit Worst Unit Where Least Greatest Status}
    variable valueHeader {row where value unit netlist}
}

# Lines of a file that signoff wrote, without the last newline
proc ::crossings::lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    return [split $text \n]
}

# Cells of one Markdown table line, where \| stands for a bar inside a cell
proc ::crossings::cells {line} {
    set marked [string map [list \\| \x00] [string trim $line]]
    if {[string length $marked] < 2 || [string index $marked 0] ne "|" || [string index $marked end] ne "|"} {
        return -code error "not a table line"
    }
    set cells {}
    foreach cell [split [string range $marked 1 end-1] |] {
        lappend cells [string map [list \x00 |] [string trim $cell]]
    }
    return $cells
}

# Fields of one CSV line, with quoted fields as Python's csv module writes them
proc ::crossings::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } else {
                set quoted 0
                set next [string index $line [expr {$i + 1}]]
                if {$next ne "," && $next ne ""} {
                    return -code error "a quote is followed by $next"
                }
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq "\""} {
            return -code error "a quote inside a field"
        } else {
            append field $char
        }
    }
    if {$quoted} {
        return -code error "a quote is not closed"
    }
    lappend fields $field
    return $fields
}

# Rows of signoff's table.md, as dicts keyed by its header
proc ::crossings::verdicts {path} {
    variable verdictHeader
    set name [file tail $path]
    set lines [lines $path]
    if {[catch {cells [lindex $lines 0]} header] || $header ne $verdictHeader
        || ![regexp {^(\|---)+\|$} [string trim [lindex $lines 1]]]} {
        error "crossings: $name does not begin with signoff's table header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {cells $line} cells] || [llength $cells] != [llength $verdictHeader]
            || [lindex $cells 0] eq "" || [lindex $cells end] eq ""} {
            error "crossings: line $number of $name is not a row of signoff's table"
        }
        set row [dict create]
        foreach key $verdictHeader cell $cells {
            dict set row $key $cell
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "crossings: $name holds no rows, so signoff judged nothing"
    }
    return $rows
}

# Values of signoff's values.csv: row to a dict of unit and the value at each place
proc ::crossings::values {path} {
    variable valueHeader
    set name [file tail $path]
    set lines [lines $path]
    if {[catch {fields [lindex $lines 0]} header] || $header ne $valueHeader} {
        error "crossings: $name does not begin with signoff's header [join $valueHeader ,]"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {fields $line} fields] || [llength $fields] != [llength $valueHeader]} {
            error "crossings: line $number of $name is not a row of [llength $valueHeader] fields"
        }
        lassign $fields row where value unit
        if {$row eq "" || $where eq "" || ![string is double -strict $value]} {
            error "crossings: line $number of $name has no row, place or number"
        }
        if {[dict exists $values $row values $where]} {
            error "crossings: line $number of $name gives $row at $where a second time"
        }
        dict set values $row unit $unit
        dict set values $row values $where $value
    }
    if {![dict size $values]} {
        error "crossings: $name holds no values"
    }
    return $values
}

# RST list table from a header and rows of cells
proc ::crossings::listTable {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach cells [linsert $rows 0 $header] {
        set bullet "   *"
        foreach cell $cells {
            lappend lines [string trimright "$bullet - $cell"]
            set bullet "    "
        }
    }
    return [join $lines \n]
}

# Signoff's verdict on each row, as it wrote them
proc ::crossings::verdictTable {rows} {
    variable verdictHeader
    set cells {}
    foreach row $rows {
        lappend cells [dict values $row]
    }
    return [listTable $verdictHeader $cells]
}

# One line a row, one column a place: the given places first, then the others as they come
proc ::crossings::valueTable {values {places {}}} {
    dict for {row entry} $values {
        foreach place [dict keys [dict get $entry values]] {
            if {$place ni $places} {
                lappend places $place
            }
        }
    }
    set cells {}
    dict for {row entry} $values {
        set line [list $row [dict get $entry unit]]
        foreach place $places {
            if {[dict exists $entry values $place]} {
                lappend line [format %.5g [dict get $entry values $place]]
            } else {
                lappend line "no value"
            }
        }
        lappend cells $line
    }
    return [listTable [list Row Unit {*}$places] $cells]
}

# Put a generated part between its two marker comments
proc ::crossings::splice {text part} {
    set start ".. crossings table start"
    set end ".. crossings table end"
    set first [string first $start $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "crossings: the notes have no pair of crossings table markers"
    }
    set head [string range $text 0 [expr {$first + [string length $start] - 1}]]
    return "$head\n\n$part\n\n[string range $text $last end]"
}
