# OTA bench on the drawn core

set root [pwd]
foreach name {ota_open ota_gmin blocks} {
    source [file join $root tcl $name.tcl]
}

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "ota: $name is not set; run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)

# Open each OTA's loops in the extracted core and run its deck
# A schematic core, or a netlist without the resonator, has none of the devices to move and stops the
# bench here, as does a run that fails or stops early.
if {[catch {otaopen::run $folder $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} runs]} {
    puts stderr "ota: $runs"
    exit 1
}

# Print each OTA's figures under its suffix, with its gmin comparison
set refused 0
set measured {}
dict for {ota run} $runs {
    set label "OTA [string toupper $ota]"
    if {[dict get $run refused]} {
        puts "ota: $label refused to measure and has no figures"
        incr refused
        continue
    }
    set values [dict get $run figures]
    set otaFolder [dict get $run folder]
    if {[catch {
        otagmin::shift [otagmin::read [file join $otaFolder gmin_low.txt]] \
            [otagmin::read [file join $otaFolder gmin_high.txt]]
    } result]} {
        puts stderr "ota: $result"
        exit 1
    }
    lassign $result worst name
    dict set values gmin_shift_mv [format %.6g [expr {$worst * 1e3}]]
    puts "ota: $label: the operating point moves most at $name"
    dict for {name value} $values {
        puts "${name}_$ota = $value"
    }
    dict set measured $ota $values
}

# Stop on a refusal with no shared figure, so that every row of the bench fails as not measured
if {$refused > 0} {
    puts "ota: no figures of the worse OTA, because a deck refused to measure"
    exit 0
}

# Print the worse OTA's figures under the rows' names
if {[catch {
    otaopen::worse [dict get $measured a] [dict get $measured b] [dict keys $otaopen::worseWay]
} worse]} {
    puts stderr "ota: $worse"
    exit 1
}
dict for {name value} $worse {
    puts "$name = $value"
}
