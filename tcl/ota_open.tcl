# OTA loops opened in an extracted netlist

namespace eval ::otaopen {
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos cap_cmim}
}

# Join continuation lines, so that each element stands on one line
proc ::otaopen::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "otaopen: the netlist opens with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# The nodes of a device instance and the index of its model word, or "" for any other line
proc ::otaopen::device {line} {
    variable devices
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return ""
    }
    set model [llength $words]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set model $index
            break
        }
    }
    incr model -1
    if {[lsearch -exact $devices [string tolower [lindex $words $model]]] < 0} {
        return ""
    }
    if {$model < 3} {
        error "otaopen: too few nodes in: $line"
    }
    foreach word [lrange $words [expr {$model + 1}] end] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $word]} {
            error "otaopen: '$word' is no key=value in: $line"
        }
    }
    return [list $words $model]
}

# The lines of one subcircuit, from .subckt to .ends
proc ::otaopen::body {text cell} {
    set found {}
    set inside 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            if {$inside} {
                error "otaopen: a .subckt opens inside $cell"
            }
            if {[lindex $words 1] eq [string tolower $cell]} {
                if {[llength $found] > 0} {
                    error "otaopen: $cell is defined twice"
                }
                set inside 1
            }
        }
        if {$inside} {
            lappend found $line
            if {[lindex $words 0] eq ".ends"} {
                set inside 0
            }
        }
    }
    if {$inside} {
        error "otaopen: $cell has no .ends"
    }
    if {[llength $found] == 0} {
        error "otaopen: no subcircuit $cell in the netlist"
    }
    return $found
}

# Copy cell as name with the moves applied
# A flat extraction joins an OTA's output devices and the wiring that they drive in one net, which leaves a
# loop-gain bench nowhere to break the loop. Only device instances move, so the extracted wire capacitors stay
# on the net they were drawn on, and the wiring stays on the load side.
# Each move {net inner node} takes every device that has a terminal on net and another on a net matching
# the glob pattern inner, and puts its terminals on net onto node. Moves apply in order, each on the result
# of the ones before. A move that finds no device is an error, so a netlist that lacks the stage fails.
# Returns a dict: text, the new subcircuit, and moved, the terminals moved by each move.
proc ::otaopen::cut {text cell name moves} {
    set body [body $text $cell]
    set header [regexp -all -inline {\S+} [lindex $body 0]]
    if {[llength $header] < 3} {
        error "otaopen: $cell has no ports"
    }

    # Refuse a new node that the cell already uses
    set used {}
    foreach line [lrange $body 1 end-1] {
        foreach word [regexp -all -inline {\S+} $line] {
            dict set used [string tolower $word] 1
        }
    }
    foreach word [lrange $header 2 end] {
        dict set used [string tolower $word] 1
    }
    set added {}
    foreach move $moves {
        if {[llength $move] != 3} {
            error "otaopen: a move is net, inner pattern and node, not '$move'"
        }
        set node [lindex $move 2]
        if {[dict exists $used [string tolower $node]] && $node ni $added} {
            error "otaopen: $node is already a net of $cell"
        }
        if {$node ni $added} {
            lappend added $node
        }
    }

    # Apply the moves
    set moved {}
    foreach move $moves {
        lassign $move net inner node
        set count 0
        for {set index 1} {$index < [llength $body] - 1} {incr index} {
            set parsed [device [lindex $body $index]]
            if {$parsed eq ""} {
                continue
            }
            lassign $parsed words model
            set nodes [lrange $words 1 [expr {$model - 1}]]
            set onNet [lsearch -all -exact -nocase $nodes $net]
            if {[llength $onNet] == 0} {
                continue
            }
            set picked 0
            foreach other $nodes {
                if {![string equal -nocase $other $net] && [string match -nocase $inner $other]} {
                    set picked 1
                }
            }
            if {!$picked} {
                continue
            }
            foreach position $onNet {
                lset words [expr {$position + 1}] $node
                incr count
            }
            lset body $index [join $words]
        }
        if {$count == 0} {
            error "otaopen: no device of $cell joins $net to $inner"
        }
        lappend moved $count
    }

    # Rename the cell and add the new nodes to its ports
    lset body 0 [join [concat [list [lindex $header 0] $name] [lrange $header 2 end] $added]]
    lset body end ".ends $name"
    return [dict create text [join $body \n] moved $moved]
}
