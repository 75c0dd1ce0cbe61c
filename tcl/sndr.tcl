# In-band SNDR of a modulator record

package require math::fourier

namespace eval ::sndr {
    variable rate 4e6
    variable centre 1e6
    variable halfBand 7812.5
    variable length 65536

    # Four-term Blackman-Harris, whose main lobe spans 4 bins either side
    variable lobe 4
    variable coefficients {0.35875 0.48829 0.14128 0.01168}
}

# Check a record of samples
proc ::sndr::check {samples} {
    variable length
    ::numbers::record sndr $samples $length
}

# Windowed power in every bin from 0 to half the rate
proc ::sndr::spectrum {samples} {
    variable coefficients
    lassign $coefficients a0 a1 a2 a3
    set count [llength $samples]
    set step [expr {2.0 * acos(-1) / $count}]

    # Apply the window and remove the mean
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set windowed {}
    set n 0
    foreach value $samples {
        set w [expr {$a0 - $a1 * cos($step * $n) + $a2 * cos(2 * $step * $n) - $a3 * cos(3 * $step * $n)}]
        lappend windowed [expr {$w * ($value - $mean)}]
        incr n
    }

    # Transform and keep the power of the first half
    set power {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 [expr {$count / 2}]] {
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
    }
    return $power
}

# SNDR in centre +/- halfBand: the strongest in-band bin and its lobe are the signal, the rest of
# the band is noise and distortion
proc ::sndr::measure {samples} {
    variable rate
    variable centre
    variable halfBand
    variable lobe
    check $samples
    set count [llength $samples]
    set power [spectrum $samples]

    # Find the band and its strongest bin
    set resolution [expr {$rate / $count}]
    set low [expr {int(ceil(($centre - $halfBand) / $resolution))}]
    set high [expr {int(floor(($centre + $halfBand) / $resolution))}]
    set peak $low
    for {set k $low} {$k <= $high} {incr k} {
        if {[lindex $power $k] > [lindex $power $peak]} {
            set peak $k
        }
    }

    # Split the band into signal and the rest
    set signal 0.0
    set noise 0.0
    for {set k $low} {$k <= $high} {incr k} {
        if {abs($k - $peak) <= $lobe} {
            set signal [expr {$signal + [lindex $power $k]}]
        } else {
            set noise [expr {$noise + [lindex $power $k]}]
        }
    }
    if {$signal <= 0.0} {
        error "sndr: the band holds no signal"
    }
    if {$noise <= 0.0} {
        error "sndr: the band holds no noise, so the record is not a modulator's"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] \
                signal_hz [expr {$peak * $resolution}] bins [expr {$high - $low + 1}]]
}

# SNDR of a +1/-1 decision stream
proc ::sndr::bitstream {bits} {
    ::numbers::bits sndr $bits
    return [measure $bits]
}
