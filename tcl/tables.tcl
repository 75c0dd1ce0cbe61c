# Tables of a TOML file

namespace eval ::tables {}

# Plain keys of every [[header]] table, in order, as dicts
# Inline tables and arrays are left out, because no caller needs them.
proc ::tables::read {path header} {
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle
    set found {}
    set inside 0
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend found $block
            }
            set inside [expr {$line eq "\[\[$header\]\]"}]
            set block [dict create]
        } elseif {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        } elseif {[regexp {^\w+\s*=\s*[\{\[]} $line]} {
            continue
        } elseif {[regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line all key value]} {
            dict set block $key $value
        } else {
            error "tables: line $number of [file tail $path] is not a key and value"
        }
    }
    return $found
}
