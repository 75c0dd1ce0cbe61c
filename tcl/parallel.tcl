# Parallel transistors of an extracted netlist, merged into one instance each
#
# The drawn core splits its wide devices into fingers, and Magic extracts each finger as a device of its own:
# 374 transistor instances against the schematic's 248, which costs the whole-circuit transient 1.44 times its
# CPU time. Fingers that share gate, bulk, drain and source (in either order) and have the same model, w, l and
# other sizes become one instance in the kit's multi-finger form, as a schematic writes it: w is the fingers'
# total, ng their count, and as, ad, ps and pd their totals. The kit's MOS subcircuit passes w and nf = ng to
# PSP, takes as and ad as given when they are non-zero, and divides the mismatch by sqrt(m*w*l), so the merged
# instance has the fingers' geometry, junctions and mismatch. Every other line passes unchanged.

namespace eval ::parallel {}

# A SPICE number with its scale suffix, as a double
proc ::parallel::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    foreach {suffix scale} $scales {
        set length [string length $suffix]
        if {[string range $lower end-[expr {$length - 1}] end] eq $suffix} {
            set mantissa [string range $lower 0 end-$length]
            if {[string is double -strict $mantissa]} {
                return [expr {$mantissa * $scale}]
            }
        }
    }
    error "parallel: '$text' is not a number"
}

# Join continuation lines, so that each element stands on one line
proc ::parallel::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "parallel: the netlist opens with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# One transistor line as a dict (name, drain, gate, source, bulk, model, params as an ordered list), or ""
proc ::parallel::transistor {line models} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} {
        return ""
    }
    set model [lindex $words 5]
    if {[lsearch -exact $models [string tolower $model]] < 0} {
        return ""
    }
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "parallel: '$word' is no key=value in: $line"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "parallel: no $key in: $line"
        }
    }
    lassign [lrange $words 0 4] name drain gate source bulk
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model params $params]
}

# Number of transistor instances inside the subcircuits of the text
proc ::parallel::count {text {models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}}} {
    set count 0
    set inside 0
    foreach line [lines $text] {
        set lower [string tolower [string trim $line]]
        if {[string match .subckt* $lower]} {
            set inside 1
        } elseif {[string match .ends* $lower]} {
            set inside 0
        } elseif {$inside && [transistor $line $models] ne ""} {
            incr count
        }
    }
    return $count
}

# Merge the parallel transistors of every subcircuit in the text and return the new text
# models lists the transistor subcircuits by name, in lower case.
proc ::parallel::merge {text {models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}}} {
    if {[string trim $text] eq ""} {
        error "parallel: the netlist is empty"
    }
    set out {}
    set groups {}
    set order {}
    set inside 0
    set found 0
    foreach line [lines $text] {
        set lower [string tolower [string trim $line]]
        if {[string match .subckt* $lower]} {
            if {$inside} {
                error "parallel: a .subckt opens inside another: $line"
            }
            set inside 1
            set groups {}
            set order {}
            lappend out $line
            continue
        }
        if {[string match .ends* $lower]} {
            if {!$inside} {
                error "parallel: an .ends with no .subckt: $line"
            }
            foreach key $order {
                lset out [dict get $groups $key slot] [merged [dict get $groups $key members]]
            }
            set out [lsearch -all -inline -not -exact $out "\0"]
            set inside 0
            lappend out $line
            continue
        }
        set device [expr {$inside ? [transistor $line $models] : ""}]
        if {$device eq ""} {
            lappend out $line
            continue
        }
        incr found
        # Drain and source in a fixed order, with their areas and perimeters
        set params [dict get $device params]
        if {[string compare [dict get $device drain] [dict get $device source]] > 0} {
            set drain [dict get $device source]
            dict set device source [dict get $device drain]
            dict set device drain $drain
            foreach {a b} {ad as pd ps} {
                set first [expr {[dict exists $params $a] ? [dict get $params $a] : ""}]
                set second [expr {[dict exists $params $b] ? [dict get $params $b] : ""}]
                dict unset params $a
                dict unset params $b
                if {$second ne ""} {
                    dict set params $a $second
                }
                if {$first ne ""} {
                    dict set params $b $first
                }
            }
            dict set device params $params
        }
        set sizes [dict remove $params as ad ps pd m]
        set sized {}
        foreach key [lsort [dict keys $sizes]] {
            lappend sized $key [format %.9g [number [dict get $sizes $key]]]
        }
        set key [list [string tolower [dict get $device model]] [dict get $device drain] [dict get $device gate] \
                     [dict get $device source] [dict get $device bulk] $sized]
        if {[dict exists $groups $key]} {
            dict with groups $key {
                lappend members $device
            }
            # A placeholder keeps the line count; it is dropped when the subcircuit ends
            lappend out "\0"
        } else {
            dict set groups $key [dict create slot [llength $out] members [list $device]]
            lappend order $key
            lappend out $line
        }
    }
    if {$inside} {
        error "parallel: the last .subckt has no .ends"
    }
    if {$found == 0} {
        error "parallel: no transistor of [join $models {, }] in any subcircuit"
    }
    return [join $out \n]
}

# One instance line for a group of parallel transistors
proc ::parallel::merged {members} {
    set first [lindex $members 0]
    set params [dict get $first params]
    if {[llength $members] == 1} {
        set words [list [dict get $first name] [dict get $first drain] [dict get $first gate] \
                       [dict get $first source] [dict get $first bulk] [dict get $first model]]
        dict for {key value} $params {
            lappend words $key=$value
        }
        return [join $words]
    }
    # Fingers, width and junctions summed over the multiplied members
    set fingers 0.0
    set width 0.0
    foreach member $members {
        set p [dict get $member params]
        set m [expr {[dict exists $p m] ? [number [dict get $p m]] : 1.0}]
        set ng [expr {[dict exists $p ng] ? [number [dict get $p ng]] : 1.0}]
        set fingers [expr {$fingers + $m * $ng}]
        set width [expr {$width + $m * [number [dict get $p w]]}]
    }
    foreach key {as ad ps pd} {
        set sum 0.0
        set have 0
        foreach member $members {
            set p [dict get $member params]
            set m [expr {[dict exists $p m] ? [number [dict get $p m]] : 1.0}]
            if {[dict exists $p $key]} {
                set sum [expr {$sum + $m * [number [dict get $p $key]]}]
                incr have
            }
        }
        if {$have != 0 && $have != [llength $members]} {
            error "parallel: $key is on some of the parallel fingers of [dict get $first name] and not on others"
        }
        if {$have} {
            dict set params $key [format %.6g $sum]
        }
    }
    if {abs($fingers - round($fingers)) > 1e-9} {
        error "parallel: the fingers of [dict get $first name] add up to [format %g $fingers], no whole number"
    }
    dict set params w [format %.6g $width]
    dict set params ng [expr {round($fingers)}]
    dict unset params m
    set words [list [dict get $first name] [dict get $first drain] [dict get $first gate] \
                   [dict get $first source] [dict get $first bulk] [dict get $first model]]
    dict for {key value} $params {
        lappend words $key=$value
    }
    return [join $words]
}
