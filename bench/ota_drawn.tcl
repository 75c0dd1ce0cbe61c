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

# Open OTA A's loops in the extracted core
# Each output stage is found by its gates and its Miller capacitor's inner plate, the input gate by the
# pair's tail, and the supply by every device on a net of OTA A. A schematic core, or a netlist without
# the resonator, has no such devices and stops the bench here.
set moves {
    {OUTAP xotaa_xamplifier_v1p xotaa_outp}
    {OUTAP xotaa_xamplifier_ngp xotaa_outp}
    {OUTAP xotaa_xamplifier_xp xotaa_outp}
    {OUTAN xotaa_xamplifier_v1n xotaa_outn}
    {OUTAN xotaa_xamplifier_ngn xotaa_outn}
    {OUTAN xotaa_xamplifier_xn xotaa_outn}
    {sumap xotaa_xamplifier_tail xotaa_inn}
    {VDD xotaa_* xotaa_vdd}
}
if {[catch {
    set cut [otaopen::cut [blocks::slurp $env(SIGNOFF_NETLIST)] resonator resonator_open $moves]
} message]} {
    puts stderr "ota: $message"
    exit 1
}
foreach move $moves count [dict get $cut moved] {
    puts "ota: moved $count terminals of [lindex $move 0] next to [lindex $move 1] onto [lindex $move 2]"
}
set opened [file join $folder resonator_open.spice]
set handle [open $opened w]
puts $handle [dict get $cut text]
close $handle

# Write the deck
set lines [split [blocks::slurp [file join $root bench ota_drawn.sp]] \n]
set deck [join [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
                    ".include $opened" {*}[lrange $lines 1 end]] \n]

# Pass on the deck's progress lines, and its figures when asked
proc report {output figures} {
    foreach line [split $output \n] {
        set line [string trim $line \"]
        if {[string match "ota: *" $line] || ($figures && [regexp {^\w+ = \S+$} $line])} {
            puts $line
        }
    }
}

# Run ngspice
# A run that fails or stops early prints its progress and no figure.
puts "ota: running ngspice in $folder"
set started [clock milliseconds]
if {[catch {blocks::simulate $folder ota $deck} output]} {
    if {[file exists [file join $folder ota.log]]} {
        report [blocks::slurp [file join $folder ota.log]] 0
    }
    puts stderr "ota: $output"
    exit 1
}
puts [format "ota: ngspice took %.1f s" [expr {([clock milliseconds] - $started) / 1e3}]]
report $output 1

# Stop on a refusal with no figure, so that every row of the bench fails as not measured
if {[regexp -line {^\W*ota: refusing to measure} $output]} {
    puts "ota: no figures, because the deck refused to measure"
    exit 0
}

# Compare the operating points at the two gmin values
if {[catch {
    otagmin::shift [otagmin::read [file join $folder gmin_low.txt]] \
        [otagmin::read [file join $folder gmin_high.txt]]
} result]} {
    puts stderr "ota: $result"
    exit 1
}
lassign $result worst name
puts [format "gmin_shift_mv = %.6g" [expr {$worst * 1e3}]]
puts "ota: the operating point moves most at $name"
