# Model bench

set root [pwd]
foreach name {numbers wrdata ring match blocks model sndr extracted} {
    source [file join $root tcl $name.tcl]
}

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VFS SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set; run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)

# The ring deck among the block benches simulates the drawn core, extracted
if {[catch {extracted::require_file $env(SIGNOFF_NETLIST) resonator} message]} {
    puts stderr "model: $message"
    exit 1
}
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# Stimulus: 65536 decisions of a -6 dBFS tone
set count 65536
set frequency 1.00390625e6
set amplitude [expr {$env(SIGNOFF_VFS) / 2.0}]

# Simulate the blocks at this corner
# The ring deck, the longest, runs in a second ngspice process beside the comparator deck and the match
# sample, so that the benches fit the two cores that a fault gets.
puts "model: block benches at $env(SIGNOFF_CORNER) in $folder"
set started [clock milliseconds]
set match {
    set mismatch [blocks::pathMismatch [file join $folder blocks] $root $env(SIGNOFF_HEADER) \
                      $env(SIGNOFF_NETLIST) $stdcells]
}
if {[catch {blocks::parameters [file join $folder blocks] $root $env(SIGNOFF_HEADER) \
                $env(SIGNOFF_NETLIST) $stdcells $env(SIGNOFF_TEMP) {} $match} blockValues]} {
    puts stderr "model: $blockValues"
    exit 1
}
set blockSeconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts "model: block benches took $blockSeconds s"

# Run the model with the sampled path mismatch, and again at the specification's 3-sigma limit
set instants {}
for {set m 0} {$m < $count} {incr m} {
    lappend instants [expr {$m * 250e-9}]
}
set inputs [model::tone $instants $amplitude $frequency 0.0]
set results {}
foreach {name pct} [list sampled $mismatch limit 0.5] {
    set values [dict merge $blockValues [dict create vfs $env(SIGNOFF_VFS) mismatch_pct $pct seed $seed]]
    set started [clock milliseconds]
    if {[catch {model::stream [file join $folder model_$name] $root $values $inputs} bits]} {
        puts stderr "model: $bits"
        exit 1
    }
    puts "model: $count decisions with $pct % path mismatch in [expr {([clock milliseconds] - $started) / 1000.0}] s"

    # Measure the band
    if {[catch {sndr::bitstream $bits} result]} {
        puts stderr "model: $result"
        exit 1
    }
    dict set results $name $result
}
set values [dict merge $blockValues [dict create mismatch_pct $mismatch]]

puts "model: the thermal noise is an estimate, from .noise of the OTA and its switches in the integrating\
      phase plus the sampled kT/C, because ngspice has no periodic noise analysis and its devices are\
      silent in transient"
puts [format "sndr_db = %.3f" [dict get $results sampled sndr_db]]
puts [format "sndr_mismatch_limit_db = %.3f" [dict get $results limit sndr_db]]
puts [format "signal_mhz = %.6f" [expr {[dict get $results sampled signal_hz] / 1e6}]]
puts [format "gain_db = %.3f" [dict get $values gain_db]]
puts [format "radius_a = %.6f" [dict get $values radius_a]]
puts [format "radius_b = %.6f" [dict get $values radius_b]]
puts [format "mismatch_pct = %.3f" [dict get $values mismatch_pct]]
puts [format "offset_mv = %.4f" [dict get $values offset_mv]]
puts [format "delay_ns = %.4f" [dict get $values delay_ns]]
puts [format "noise_ota_uv_estimate = %.2f" [dict get $values noise_ota_uv]]
puts [format "noise_sampled_uv_estimate = %.2f" [dict get $values noise_sampled_uv]]
puts [format "noise_uv_estimate = %.2f" [dict get $values noise_uv]]
puts [format "blocks_s = %.1f" $blockSeconds]
