# Crossing table

namespace eval ::crossings {}

# Figures printed as "name = number" in a run's output
proc ::crossings::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line all name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Limits of every row, by figure, from the rows of the configurations
proc ::crossings::limits {rows} {
    set limits [dict create]
    foreach row $rows {
        if {![dict exists $row figure]} {
            continue
        }
        set figure [dict get $row figure]
        foreach key {min max} {
            if {[dict exists $row $key]} {
                set value [dict get $row $key]
                if {[dict exists $limits $figure $key]} {
                    # Keep the tighter of two rows on one figure
                    set old [dict get $limits $figure $key]
                    set value [expr {$key eq "min" ? max($old, $value) : min($old, $value)}]
                }
                dict set limits $figure $key $value
            }
        }
    }
    return $limits
}

# One cell of the table: the value, marked where it misses its limits
proc ::crossings::cell {value limit} {
    if {$value eq ""} {
        return "no figure"
    }
    set text [format %.5g $value]
    if {([dict exists $limit min] && $value < [dict get $limit min])
        || ([dict exists $limit max] && $value > [dict get $limit max])} {
        append text " (misses)"
    }
    return $text
}

# Text of the limit column
proc ::crossings::range {limit} {
    set parts {}
    if {[dict exists $limit min]} {
        lappend parts ">= [dict get $limit min]"
    }
    if {[dict exists $limit max]} {
        lappend parts "<= [dict get $limit max]"
    }
    return [join $parts ", "]
}

# RST list table: one line a figure, one column a crossing
# values maps "bench.figure" to a dict of crossing and value.
proc ::crossings::table {corners figures values limits} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    lappend lines "   * - Figure" "     - Limit"
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    foreach figure $figures {
        set limit [expr {[dict exists $limits $figure] ? [dict get $limits $figure] : {}}]
        lappend lines "   * - $figure" "     - [range $limit]"
        foreach corner $corners {
            set value ""
            if {[dict exists $values $figure $corner]} {
                set value [dict get $values $figure $corner]
            }
            lappend lines "     - [cell $value $limit]"
        }
    }
    return [join $lines \n]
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
