# Supply meters on the blocks of a cell

namespace eval ::meter {}

# Lines of a subcircuit, with continuation lines joined and comments dropped
proc ::meter::body {text cell} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "meter: a continuation line opens the text"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }

    # Find the cell between its .subckt and .ends
    set inside 0
    set ports {}
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return [list $ports $found]
        }
        if {$inside} {
            lappend found $words
        }
    }
    if {$inside} {
        error "meter: cell $cell has no .ends"
    }
    error "meter: no cell $cell in the netlist"
}

# Instances of a cell placed at the top level, each block fed through its own meter
# Returns the netlist lines and a list of {meter subcircuit} pairs. The meter is a 0 V source from the
# block's supply net to the supply node, so its branch current has the sign of the main supply's.
proc ::meter::lift {text cell connections supply prefix} {
    lassign [body $text $cell] ports elements
    if {[llength $ports] != [llength $connections]} {
        error "meter: $cell has [llength $ports] ports, [llength $connections] connections given"
    }
    set supply [string tolower $supply]
    set index [lsearch -exact $ports $supply]
    if {$index < 0} {
        error "meter: $cell has no port $supply"
    }
    set supplyNode [string tolower [lindex $connections $index]]
    set map {}
    foreach port $ports node $connections {
        dict set map $port [string tolower $node]
    }

    # Map every node of every instance
    set lines {}
    set meters {}
    foreach words $elements {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            error "meter: $name in $cell is not a subcircuit instance"
        }
        set parameters [lsearch -all -inline -glob $words *=*]
        set plain [lsearch -all -inline -not -glob $words *=*]
        if {[llength $plain] < 3} {
            error "meter: instance $name in $cell has no nodes"
        }
        set subcircuit [lindex $plain end]
        set nodes {}
        set metered 0
        foreach node [lrange $plain 1 end-1] {
            if {[dict exists $map $node]} {
                set node [dict get $map $node]
            } else {
                set node ${prefix}_$node
            }
            if {$node eq $supplyNode} {
                set node ${prefix}_feed_[string range $name 1 end]
                set metered 1
            }
            lappend nodes $node
        }
        set lifted x${prefix}_[string range $name 1 end]
        lappend lines [join [concat $lifted $nodes $subcircuit $parameters] " "]
        if {$metered} {
            set source v${prefix}_meter_[string range $name 1 end]
            lappend lines "$source ${prefix}_feed_[string range $name 1 end] $supplyNode 0"
            lappend meters [list $source $subcircuit]
        }
    }
    if {[llength $meters] == 0} {
        error "meter: no instance of $cell reaches $supply"
    }
    return [list $lines $meters]
}
