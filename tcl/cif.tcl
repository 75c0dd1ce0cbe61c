# CIF reader

namespace eval ::cif {}

# Statements of a CIF text, without comments
proc ::cif::statements {text} {
    while {[regsub -all {\([^()]*\)} $text " " text]} {}
    if {[string first ( $text] >= 0 || [string first ) $text] >= 0} {
        error "cif: the comments are not balanced"
    }
    set statements {}
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement ne ""} {
            lappend statements $statement
        }
    }
    return $statements
}

# Check that a statement's arguments are integers
proc ::cif::integers {statement values} {
    foreach value $values {
        if {![string is entier -strict $value]} {
            error "cif: '$statement' has a non-integer value '$value'"
        }
    }
}

# Shapes by layer, in um, from a flat CIF text
# A shape is {box x1 y1 x2 y2} or {polygon x1 y1 x2 y2 ...}. Symbols must hold no calls, so the text has
# to be flattened first, and only a bare top-level call of a symbol places its shapes.
proc ::cif::parse {text} {
    set symbols [dict create]
    set shapes [dict create]
    set symbol ""
    set scale {1 100}
    set layer ""
    set ended 0
    set count 0

    foreach statement [statements $text] {
        incr count
        set words [regexp -all -inline {\S+} [string map {, " "} $statement]]
        set command [lindex $words 0]
        set arguments [lrange $words 1 end]

        # Follow the symbols, layers and calls
        switch -regexp -- $command {
            {^DS$} {
                if {$symbol ne ""} {
                    error "cif: symbol $symbol is not closed before '$statement'"
                }
                integers $statement $arguments
                if {[llength $arguments] == 1} {
                    lappend arguments 1 1
                }
                lassign $arguments symbol numerator denominator
                if {[llength $arguments] != 3 || $numerator <= 0 || $denominator <= 0} {
                    error "cif: '$statement' is no symbol definition"
                }
                set scale [list $numerator [expr {100 * $denominator}]]
                dict set symbols $symbol {}
                set layer ""
                continue
            }
            {^DF$} {
                if {$symbol eq ""} {
                    error "cif: DF without DS"
                }
                set symbol ""
                set scale {1 100}
                set layer ""
                continue
            }
            {^L$} {
                if {[llength $arguments] != 1} {
                    error "cif: '$statement' names no layer"
                }
                set layer [lindex $arguments 0]
                continue
            }
            {^C$} {
                set called [lindex $arguments 0]
                if {$symbol ne ""} {
                    error "cif: symbol $symbol calls symbol $called, so the CIF is not flat"
                }
                if {[llength $arguments] != 1 || ![dict exists $symbols $called]} {
                    error "cif: '$statement' is no plain call of a defined symbol"
                }
                foreach {name shape} [dict get $symbols $called] {
                    dict lappend shapes $name $shape
                }
                continue
            }
            {^E} {
                set ended 1
                break
            }
            {^[0-9]} {
                # Skip the user extensions, such as Magic's cell names (9) and labels (94)
                continue
            }
            {^[BP]$} {}
            {^[WR]$} {
                error "cif: wires and round flashes are not read ('$statement')"
            }
            default {
                error "cif: statement $count is not CIF: '$statement'"
            }
        }

        # Convert a box or a polygon to um
        if {$layer eq ""} {
            error "cif: '$statement' comes before any layer"
        }
        integers $statement $arguments
        lassign $scale numerator denominator
        if {$command eq "B"} {
            if {[llength $arguments] == 6} {
                # Turn the box for a direction along y, and refuse an oblique one
                lassign [lrange $arguments 4 5] along across
                if {$along != 0 && $across == 0} {
                    set arguments [lrange $arguments 0 3]
                } elseif {$along == 0 && $across != 0} {
                    set arguments [list {*}[lreverse [lrange $arguments 0 1]] {*}[lrange $arguments 2 3]]
                } else {
                    error "cif: '$statement' is an oblique box"
                }
            }
            if {[llength $arguments] != 4} {
                error "cif: '$statement' is no box"
            }
            lassign $arguments length width x y
            if {$length <= 0 || $width <= 0} {
                error "cif: '$statement' has no area"
            }

            # Work out the edges in doubled CIF units, so that one division gives each in um
            set shape box
            foreach edge [list [expr {2 * $x - $length}] [expr {2 * $y - $width}] \
                [expr {2 * $x + $length}] [expr {2 * $y + $width}]] {
                lappend shape [expr {double($edge * $numerator) / (2 * $denominator)}]
            }
        } else {
            if {[llength $arguments] < 6 || [llength $arguments] % 2 != 0} {
                error "cif: '$statement' is no polygon"
            }
            set shape polygon
            foreach value $arguments {
                lappend shape [expr {double($value * $numerator) / $denominator}]
            }
        }
        if {$symbol eq ""} {
            dict lappend shapes $layer $shape
        } else {
            dict lappend symbols $symbol $layer $shape
        }
    }

    # Refuse a cut or empty text
    if {$symbol ne ""} {
        error "cif: symbol $symbol is never closed"
    }
    if {!$ended} {
        error "cif: the text has no End, so it may be cut short"
    }
    if {[dict size $shapes] == 0} {
        error "cif: no shapes are placed"
    }
    return $shapes
}

# Extent of the shapes as x1 y1 x2 y2
proc ::cif::extent {shapes} {
    set xs {}
    set ys {}
    dict for {layer list} $shapes {
        foreach shape $list {
            foreach {x y} [lrange $shape 1 end] {
                lappend xs $x
                lappend ys $y
            }
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
