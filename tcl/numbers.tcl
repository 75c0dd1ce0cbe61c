# Shared input checks

namespace eval ::numbers {}

# Require a list of at least count numbers
proc ::numbers::require {name values {count 1}} {
    if {[llength $values] < $count} {
        error "$name: expected at least $count values, got [llength $values]"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name: value $index is not a number: '$value'"
        }
        incr index
    }
}

# Require a record of exactly length numbers
proc ::numbers::record {name values length} {
    if {[llength $values] != $length} {
        error "$name: expected $length samples, got [llength $values]"
    }
    require $name $values $length
}

# Require a decision stream of +1 and -1 only
proc ::numbers::bits {name bits} {
    set index 0
    foreach bit $bits {
        if {$bit ne "1" && $bit ne "-1"} {
            error "$name: bit $index is '$bit', expected 1 or -1"
        }
        incr index
    }
}
