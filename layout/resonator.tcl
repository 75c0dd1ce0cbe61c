# Resonator core layout

# Switch sizes: total width and length in um
set switch_l_n 0.5
set switch_l_p 0.3
set reset_w 2
set ci_switch_w 5
set cf2_switch_w 10

# OTA sizes: total width, length, fingers
array set size {
    MB0 {5 2 5}      MT {36 2 18}     MCT {12 2 6}      MSB {2 2 2}
    MSC {1 2 1}      MSR {3 2 3}      MPB {4 2 2}      MPC {2 2 1}
    MPR {6 2 3}      MCN {0.5 0.3 1}  MCR {0.5 4 1}    MRE {2.7 0.5 1}
    MRT {2 2 2}      MCP {0.3 3 1}    MRP {5 0.25 1}   MRN {2.5 0.25 1}
    M1 {16 0.5 2}    M2 {8 0.3 2}     M3 {10 0.3 2}    M4 {9 0.5 9}
    MC {12 0.5 2}    MD {3 0.5 3}     M5 {40 0.25 8}   M6 {20 0.25 8}
    refresh {0.5 0.13 1} shift {1.5 0.13 1}
}

# Capacitor sides in um
set cap_unit 18.2
array set cap_side {CC 28.2 CB 20 CR 8.9 CS 8.1 CSR 5.7}

# Drawing pitches in internal units of 5 nm
# Spines keep 8 um from the blocks beside them, where other nets' spines run in parallel.
set track_pitch 200
set spine_pitch 200
set spine_margin 1600
set item_gap 100
set cap_gap 300
set array_gap 200

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set out_dir $env(LAYOUT_DIR)
}
file mkdir $out_dir
units internal
snap internal
drc off

proc u {um} {
    return [expr {round($um * 200)}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# Via of 0.2 um centred on a point; the wires around it give the enclosures
proc via_at {layer x y} {
    paint_rect $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# Track order in a channel: the outputs first with VSS between them, so that their stubs stay short, then
# each side's inner nets, VDD, and last each summing node with the top plates that join it, VCM between the
# two. The n side's inner nets come first, so that the 2CF- bottom plates run far from their top plates,
# whose coupling would add to the branch and move the pole radius.
# The OTA's output gates float on the level-shift capacitors, so every femtofarad on them divides the
# second stage's drive, and one to its own output is negative feedback. They run next to VDD, away from
# the outputs.
# Phases and switch controls come before everything else, so that their stubs from the blocks below stay
# short, and a VSS shield separates them from the first inner net (proc shielded).
proc rank {net} {
    if {[net_class $net] eq "switched"} {
        return -1
    }
    switch -regexp -- $net {
        {^OUT[AB]?P$} {return 0}
        {^VSS$} {return 1}
        {^OUT[AB]?N$} {return 2}
        {^ng[pn]$} {return 6}
        {^t[ab](dn|ip)$} {return 8}
        {^(sum[ab]n|INP)$} {return 9}
        {^VCM$} {return 10}
        {^(sum[ab]p|INN)$} {return 11}
        {^t[ab](dp|in)$} {return 12}
        {^[a-z][a-z0-9]*n$} {return 3}
        {^[a-z][a-z0-9]*p$} {return 5}
        {^VDD$} {return 7}
        default {return 4}
    }
}

# Summing nodes, the top plates that join them, the output gates, the CMFB control and the bias keep a
# free track on either side
proc spaced {net} {
    if {[regexp {^(ctrl|IB[AB]?)$} $net]} {
        return 1
    }
    set order [rank $net]
    return [expr {$order == 6 || ($order >= 8 && $order <= 12)}]
}

# Class of a net for shielding: switched (phases and switch controls), quiet (supplies and shields), or
# inner
proc net_class {net} {
    if {[string match shield* $net] || $net eq "VSS" || $net eq "VDD"} {
        return quiet
    }
    if {[regexp {^(P[12]E?|(SUM|INPUT|MID|POS|NEG|RESET)[AB])B?$} $net]} {
        return switched
    }
    return inner
}

# Insert a VSS shield wherever a switched net and an inner net would be neighbours. Each shield gets a
# name of its own. previous is the class of the track just before the list.
proc shielded {nets {previous quiet}} {
    global shield_count
    set result {}
    foreach net $nets {
        set class [net_class $net]
        if {[lsort [list $previous $class]] eq {inner switched}} {
            lappend result shield[incr shield_count]
        }
        lappend result $net
        set previous $class
    }
    return $result
}

# Stop if a switched track or spine has an inner one beside it with no quiet one between
# Each wire is {net position low high}, across the wires' direction and along it.
proc check_shields {block what wires limit} {
    foreach wire $wires {
        lassign $wire net position low high
        if {[net_class $net] ne "switched"} {
            continue
        }
        foreach other $wires {
            lassign $other near near_position near_low near_high
            if {[net_class $near] ne "inner" || abs($near_position - $position) > $limit} {
                continue
            }
            set from [expr {max($low, $near_low)}]
            set to [expr {min($high, $near_high)}]
            if {$from >= $to} {
                continue
            }
            set covered 0
            foreach shield $wires {
                lassign $shield quiet quiet_position quiet_low quiet_high
                if {[net_class $quiet] eq "quiet" && $quiet_low <= $from && $quiet_high >= $to &&
                        ($quiet_position - $position) * ($quiet_position - $near_position) < 0} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                error "$block: $what of $net lies beside $near from [expr {$from / 200.0}] to [expr {$to / 200.0}] um"
            }
        }
    }
}

proc by_rank {a b} {
    set order [expr {[rank $a] - [rank $b]}]
    if {$order != 0} {
        return $order
    }
    return [string compare $a $b]
}

# Generate a kit device once for each set of parameters and keep its cell name
proc device_cell {kind parameters} {
    global device_cells device_boxes device_gates device_stripes
    set key "$kind $parameters"
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    global current_block
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch_device {*}$parameters
    set generated [instance list celldef scratch_device]
    select cell scratch_device
    delete

    # Rename at once: the generator's hashed names can collide for different sizes
    set name "${kind}_[array size device_cells]"
    cellname rename $generated $name
    getcell $name child 0 0 parent 0i 0i
    set device_boxes($name) [box values]
    delete

    # Read where the generator put the gate contacts and the stripe contacts
    if {[string match *mos $kind]} {
        load $name
        select top cell
        select area polycont
        lassign [select bbox] x1 y1 x2 y2
        set device_gates($name) [expr {($y1 + $y2) / 2}]
        select top cell
        select area [expr {$kind eq "sg13_lv_pmos" ? "pdiffc" : "ndiffc"}]
        lassign [select bbox] x1 y1 x2 y2
        set device_stripes($name) [expr {($y1 + $y2) / 2}]
        select clear
        load $current_block
    }
    set device_cells($key) $name
    return $name
}

proc place {cell x y {transform ""}} {
    if {$transform eq ""} {
        getcell $cell child 0 0 parent ${x}i ${y}i
    } else {
        getcell $cell child 0 0 parent ${x}i ${y}i $transform
    }
}

# MOS item: {mos nmos|pmos w l nf d g s ?bare?}
# Stripes alternate s and d from the left, each gate is contacted below its finger. A bare device has no
# Metal2 along its stripes, only one via under each stub.
proc mos_item {item} {
    lassign $item kind type w l nf d g s bare
    set per_finger [expr {double($w) / $nf}]
    set parameters [list w $per_finger l $l nf $nf topc 0 botc 1 viagate 0]
    if {$bare eq "bare"} {
        lappend parameters viasrc 0 viadrn 0
    }
    set cell [device_cell sg13_lv_$type $parameters]
    global device_boxes device_gates device_stripes
    lassign $device_boxes($cell) x1 y1 x2 y2
    set pitch [expr {[u $l] + 76}]

    # Diffusion tops sit on the row's base line, so that the stubs to the channel above stay short
    set half [expr {round($per_finger * 100)}]
    set lift [expr {-$device_stripes($cell) - $half}]
    set stripe [expr {-$half}]
    set gate [expr {$lift + $device_gates($cell)}]
    set pins {}
    set patches {}
    # A bare device's vias sit near the tops of its stripes, so that its two stubs run side by side only as
    # far as they must.
    set exit [expr {$bare eq "bare" ? max($stripe, -60) : $stripe}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {(2 * $k - $nf) * $pitch / 2}]
        lappend pins [list [expr {$k % 2 ? $d : $s}] $x $exit up m2]
        lappend patches [list m1 [expr {$x - 20}] $stripe [expr {$x + 20}] [expr {$stripe + 100}]]
        if {$bare eq "bare"} {
            lappend patches [list via1 [expr {$x - 20}] [expr {$exit - 20}] [expr {$x + 20}] [expr {$exit + 20}]]
        }
    }

    # Gates leave on Metal1 below the contact, so that no Metal2 sits next to the stripes
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {(2 * $k + 1 - $nf) * $pitch / 2}]
        lappend pins [list $g $x [expr {$gate - 80}] down m2]
        lappend patches [list m1 [expr {$x - 24}] [expr {$gate - 120}] [expr {$x + 24}] [expr {$gate + 10}]]
        lappend patches [list via1 [expr {$x - 20}] [expr {$gate - 100}] [expr {$x + 20}] [expr {$gate - 60}]]
    }
    return [dict create cell $cell left $x1 right $x2 bottom [expr {min($y1 + $lift, $gate - 120)}] \
                top [expr {$y2 + $lift}] lift $lift pins $pins patches $patches tap $type]
}

# Capacitor item: {cap side top bottom ?h?}, where h flips the unit and its pins about its centre
proc cap_item {item} {
    lassign $item kind side top bottom flip
    set cell [device_cell cap_cmim [list w $side l $side]]
    set half [expr {[u $side] / 2}]
    set plate [expr {$half + 120}]
    set lift $plate
    set sign [expr {$flip eq "h" ? -1 : 1}]
    set pins [list [list $bottom [expr {$sign * (-$plate + 100)}] [expr {$lift - $plate + 40}] down m5] \
                  [list $top [expr {$sign * ($half - 40 - 180)}] [expr {$lift - $half + 200}] down m6]]
    return [dict create cell $cell left -$plate right $plate bottom 0 top [expr {2 * $plate}] \
                lift $lift flip $flip pins $pins tap none]
}

# Instance item: {inst cell transform {port net ...}}
proc inst_item {item} {
    lassign $item kind cell transform map
    global blocks
    set block $blocks($cell)
    set width [dict get $block width]
    set pins {}
    dict for {port x} [dict get $block ports] {
        if {$transform eq "h"} {
            set x [expr {$width - $x}]
        }
        lappend pins [list [dict get $map $port] $x [dict get $block height] up m4]
    }

    # Carry the block's shields on to the VSS track, between its port stubs
    foreach x [dict get $block shields] {
        if {$transform eq "h"} {
            set x [expr {$width - $x}]
        }
        lappend pins [list VSS $x [dict get $block height] up m4]
    }
    set origin [expr {$transform eq "h" ? $width : 0}]
    return [dict create cell $cell left 0 right $width bottom 0 top [dict get $block height] \
                lift 0 origin $origin transform $transform pins $pins tap none]
}

# Place holders: a slot of spines, a mark on x, or a move to a mark, less an offset
proc gap_item {item} {
    lassign $item kind name offset
    if {$offset eq ""} {
        set offset 0
    }
    return [dict create $kind $name offset $offset pins {} tap none]
}

proc describe {item} {
    switch -- [lindex $item 0] {
        mos {return [mos_item $item]}
        cap {return [cap_item $item]}
        inst {return [inst_item $item]}
        slot - mark - at {return [gap_item $item]}
    }
    error "unknown item $item"
}

# Stub from a pin to its track, with the vias that land it
proc stub {layer x y track} {
    set bottom [expr {min($y, $track) - 30}]
    set top [expr {max($y, $track) + 30}]
    switch -- $layer {
        m2 {
            paint_rect m2 [expr {$x - 20}] $bottom [expr {$x + 20}] $top
            via_at via2 $x $track
        }
        m4 {
            paint_rect m4 [expr {$x - 30}] $bottom [expr {$x + 30}] $top
            via_at via3 $x $track
        }
        m5 {
            paint_rect m5 [expr {$x - 60}] $bottom [expr {$x + 60}] [expr {max($y, $track) + 60}]
            via_at via4 $x $track
            paint_rect m4 [expr {$x - 40}] [expr {$track - 40}] [expr {$x + 40}] [expr {$track + 40}]
            via_at via3 $x $track
        }
        m6 {
            paint_rect m6 [expr {$x - 180}] [expr {$track - 126}] [expr {$x + 180}] [expr {max($y, $track) + 60}]
            paint_rect via5 [expr {$x - 62}] [expr {$track - 62}] [expr {$x + 62}] [expr {$track + 62}]
            via_at via4 $x $track
            paint_rect m4 [expr {$x - 40}] [expr {$track - 40}] [expr {$x + 40}] [expr {$track + 40}]
            via_at via3 $x $track
        }
    }
}

# Substrate or well tap strip under a MOS row, with a via pad at its left end
proc tap_strip {type x1 x2 y} {
    if {$type eq "nmos"} {
        paint_rect psc $x1 [expr {$y - 16}] $x2 [expr {$y + 16}]
        paint_rect psd [expr {$x1 - 14}] [expr {$y - 30}] [expr {$x2 + 14}] [expr {$y + 30}]
    } else {
        paint_rect nsc $x1 [expr {$y - 16}] $x2 [expr {$y + 16}]
        paint_rect nsd [expr {$x1 - 14}] [expr {$y - 30}] [expr {$x2 + 14}] [expr {$y + 30}]
    }
    paint_rect m1 [expr {$x1 - 10}] [expr {$y - 16}] [expr {$x2 + 10}] [expr {$y + 16}]
    paint_rect m1 [expr {$x1 - 10}] [expr {$y - 30}] [expr {$x1 + 50}] [expr {$y + 30}]
    via_at via1 [expr {$x1 + 20}] $y
}

# Draw one block: rows of items from the bottom up, a channel of tracks below and above each row,
# and a spine on Metal4 for every net that spans channels or leaves the block. A spine stands in the
# slot that spine_slot names for its net, or else at the right of the block.
proc build_block {name rows exports} {
    global track_pitch spine_pitch spine_margin item_gap blocks current_block
    set current_block $name
    load $name -silent
    select top cell
    delete

    # Describe the items and collect the nets of each channel: below row r is channel 2r, above it 2r+1
    array unset channel
    set described {}
    set row_index 0
    foreach row $rows {
        lassign $row gap items
        set infos {}
        set tap none
        foreach item $items {
            set info [describe $item]
            lappend infos $info
            foreach pin [dict get $info pins] {
                lappend channel([expr {2 * $row_index + ([lindex $pin 3] eq "up")}]) [lindex $pin 0]
            }
            if {[dict get $info tap] ne "none"} {
                set tap [dict get $info tap]
            }
        }
        if {$tap ne "none"} {
            lappend channel([expr {2 * $row_index}]) [expr {$tap eq "nmos" ? "VSS" : "VDD"}]
        }
        lappend described [list $gap $infos $tap]
        incr row_index
    }

    # Spine nets and their slots
    set channels_of [dict create]
    foreach which [array names channel] {
        foreach net [lsort -unique $channel($which)] {
            dict lappend channels_of $net $which
        }
    }
    set slots [dict create]
    foreach net [lsort -command by_rank [dict keys $channels_of]] {
        if {[llength [dict get $channels_of $net]] > 1 || [lsearch -exact $exports $net] >= 0} {
            dict lappend slots [spine_slot $name $net] $net
        }
    }
    dict for {slot nets} $slots {
        set nets [shielded $nets]
        if {[mirrored_slot $name $slot]} {
            set nets [lreverse $nets]
        }
        dict set slots $slot $nets
    }

    # Lay each row out along x
    set layouts {}
    array unset marks
    array unset slot_x
    foreach row $described {
        lassign $row gap infos tap
        set x 240
        set placed {}
        set low 0
        set high 0
        foreach info $infos {
            if {[dict exists $info slot]} {
                set slot [dict get $info slot]
                set slot_x($slot) $x
                set count 0
                if {[dict exists $slots $slot]} {
                    set count [spine_span [dict get $slots $slot]]
                }
                incr x [expr {$count * $spine_pitch + 2 * $spine_margin}]
                continue
            }
            if {[dict exists $info mark]} {
                set marks([dict get $info mark]) $x
                continue
            }
            if {[dict exists $info at]} {
                set x [expr {max($x, $marks([dict get $info at]) - [dict get $info offset])}]
                continue
            }
            set origin [expr {$x - [dict get $info left]}]
            dict set info x $origin
            lappend placed $info
            set x [expr {$origin + [dict get $info right] + $gap}]
            set low [expr {min($low, [dict get $info bottom])}]
            set high [expr {max($high, [dict get $info top])}]
        }
        set tap_y 0
        if {$tap ne "none"} {
            set tap_y [expr {$low - 140}]
            set low [expr {$tap_y - 150}]
        }
        lappend layouts [dict create items $placed low $low high $high width $x tap $tap tap_y $tap_y]
    }

    # Heights and tracks, from the bottom up; summing nodes keep a free track on either side
    set y 0
    set row_index 0
    set bases {}
    set shared {}
    set shields {}
    set previous quiet
    set before {}
    array unset track
    foreach layout $layouts {
        foreach side {0 1} {
            set which [expr {2 * $row_index + $side}]
            set nets {}
            if {[info exists channel($which)]} {
                set nets [channel_order $name [lsort -unique $channel($which)]]
            }
            if {$side == 0} {
                set y [expr {$y + 200}]
            } else {
                set previous quiet
                set before {}
            }

            # Share twins' tracks, then shield, carrying the last track of the channel below across
            set order {}
            foreach net $nets {
                set twin [twin_of $name $net]
                if {$twin ne "" && [lsearch -exact $nets $twin] >= 0} {
                    lappend shared [list $which $net $twin]
                } else {
                    lappend order $net
                }
            }
            set order [shielded $order $previous]
            if {[llength $order] > 0} {
                set previous [net_class [lindex $order end]]
            }
            set index 0
            foreach net $order {
                set keys [list $which,$net]
                foreach pair $shared {
                    if {[lindex $pair 0] == $which && [lindex $pair 2] eq $net} {
                        lappend keys $which,[lindex $pair 1]
                    }
                }
                if {[string match shield* $net]} {
                    set after {}
                    set next [lindex $order [expr {$index + 1}]]
                    foreach pair $shared {
                        if {[lindex $pair 0] == $which && [lindex $pair 2] eq $next} {
                            lappend after $which,[lindex $pair 1]
                        }
                    }
                    lappend shields [list $which,$net [concat $before $which,$next $after]]
                }
                set before $keys
                incr index
                if {[spaced $net]} {
                    incr y $track_pitch
                }
                foreach key $keys {
                    set track($key) $y
                }
                incr y $track_pitch
                if {[spaced $net]} {
                    incr y $track_pitch
                }
            }
            if {$side == 0} {
                set y [expr {$y + 160 - [dict get $layout low]}]
                lappend bases $y
                set y [expr {$y + [dict get $layout high] + 200}]
            } else {
                set y [expr {$y + 100}]
            }
        }
        incr row_index
    }
    set height $y

    # Place the items and draw their stubs
    set width 0
    set row_index 0
    foreach layout $layouts base $bases {
        set width [expr {max($width, [dict get $layout width])}]
        foreach info [dict get $layout items] {
            set x [dict get $info x]
            if {[dict exists $info transform]} {
                place [dict get $info cell] [expr {$x + [dict get $info origin]}] $base [dict get $info transform]
            } elseif {[dict get $info cell] ne ""} {
                set flip [expr {[dict exists $info flip] ? [dict get $info flip] : ""}]
                place [dict get $info cell] $x [expr {$base + [dict get $info lift]}] $flip
            }
            if {[dict exists $info patches]} {
                foreach patch [dict get $info patches] {
                    lassign $patch layer x1 y1 x2 y2
                    paint_rect $layer [expr {$x + $x1}] [expr {$base + $y1}] [expr {$x + $x2}] [expr {$base + $y2}]
                }
            }
            foreach pin [dict get $info pins] {
                lassign $pin net px py direction layer
                set which [expr {2 * $row_index + ($direction eq "up")}]
                set px [expr {$x + $px}]
                set py [expr {$base + $py}]
                stub $layer $px $py $track($which,$net)
                lappend spans($which,$net) $px
            }
        }

        # Tap strip and well for MOS rows
        set tap [dict get $layout tap]
        if {$tap ne "none"} {
            set ty [expr {$base + [dict get $layout tap_y]}]
            set supply [expr {$tap eq "nmos" ? "VSS" : "VDD"}]
            set row_width [dict get $layout width]
            tap_strip $tap 100 [expr {$row_width - 100}] $ty
            stub m2 120 $ty $track([expr {2 * $row_index}],$supply)
            lappend spans([expr {2 * $row_index}],$supply) 120
            if {$tap eq "pmos"} {
                paint_rect nwell 0 [expr {$ty - 90}] [expr {$row_width + 20}] \
                    [expr {$base + [dict get $layout high] + 20}]
            }
        }
        incr row_index
    }

    # Spines in their slots
    set right [expr {$width + $spine_margin}]
    set ports [dict create]
    set spines {}
    set top_shields {}
    dict for {slot nets} $slots {
        if {$slot eq "right"} {
            set x $right
        } else {
            set x [expr {$slot_x($slot) + $spine_margin}]
        }
        set index 0
        foreach net $nets {
            if {[spaced $net]} {
                incr x $spine_pitch
            }

            # A shield spans both its neighbours and lands on the nearest VSS track
            set ys {}
            if {[string match shield* $net]} {
                foreach neighbour [list [lindex $nets [expr {$index - 1}]] [lindex $nets [expr {$index + 1}]]] {
                    lassign [spine_extent $neighbour $channels_of $exports $height] low high
                    lappend ys $low $high
                }
                set nearest ""
                foreach which [dict get $channels_of VSS] {
                    set y $track($which,VSS)
                    set distance [expr {max([tcl::mathfunc::min {*}$ys] - $y, $y - [tcl::mathfunc::max {*}$ys], 0)}]
                    if {$nearest eq "" || $distance < $best} {
                        set nearest $which
                        set best $distance
                    }
                }
                lappend ys $track($nearest,VSS)
                lappend spans($nearest,VSS) $x
                via_at via3 $x $track($nearest,VSS)
            } else {
                foreach which [dict get $channels_of $net] {
                    lappend ys $track($which,$net)
                    lappend spans($which,$net) $x
                    via_at via3 $x $track($which,$net)
                }
            }

            # VSS also takes every shield track
            if {$net eq "VSS"} {
                foreach shield $shields {
                    set key [lindex $shield 0]
                    lappend ys $track($key)
                    lappend spans($key) $x
                    via_at via3 $x $track($key)
                }
            }
            set top [tcl::mathfunc::max {*}$ys]
            if {[lsearch -exact $exports $net] >= 0} {
                set top $height
                dict set ports $net $x
            }
            if {$top == $height && [string match shield* $net]} {
                lappend top_shields $x
            }
            set bottom [tcl::mathfunc::min {*}$ys]
            paint_rect m4 [expr {$x - 30}] [expr {$bottom - 30}] [expr {$x + 30}] [expr {$top + 30}]
            lappend spines [list $net $x [expr {$bottom - 30}] [expr {$top + 30}]]
            incr index
            incr x $spine_pitch
            if {[spaced $net]} {
                incr x $spine_pitch
            }
        }
        if {$slot eq "right"} {
            set right $x
        }
    }
    if {[dict exists $slots right]} {
        set width [expr {max($width, $right) - $spine_pitch + $spine_margin}]
    }

    # Shield tracks cover their neighbours
    foreach shield $shields {
        lassign $shield key neighbours
        foreach neighbour $neighbours {
            if {[info exists spans($neighbour)]} {
                set xs $spans($neighbour)
                lappend spans($key) {*}$xs [expr {[tcl::mathfunc::min {*}$xs] + 100}]
            }
        }
    }

    # Check that the two paths' twins on a shared track stay apart
    foreach pair $shared {
        lassign $pair which net twin
        set ours $spans($which,$net)
        set theirs $spans($which,$twin)
        if {[tcl::mathfunc::min {*}$ours] - [tcl::mathfunc::max {*}$theirs] < 400} {
            error "$name: $net and $twin overlap on their shared track"
        }
    }

    # Tracks, with a label naming each inner net once
    set named {}
    set wires {}
    foreach key [lsort [array names spans]] {
        set xs $spans($key)
        set y $track($key)
        set left [expr {[tcl::mathfunc::min {*}$xs] - 50}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 50, $left + 200)}]
        paint_rect m3 $left [expr {$y - 20}] $right [expr {$y + 20}]
        set net [lindex [split $key ,] 1]
        lappend wires [list $net $y $left $right]
        if {[string match shield* $net]} {
            continue
        }
        if {[lsearch -exact $exports $net] < 0 && [lsearch -exact $named $net] < 0} {
            box values ${left}i [expr {$y - 20}]i [expr {$left + 40}]i [expr {$y + 20}]i
            label $net c metal3
            lappend named $net
        }
    }

    # Check the shields: tracks within 3 um, spines within 2 um
    check_shields $name track $wires 600
    check_shields $name spine $spines 400

    # Port labels at the top of each spine
    set index 1
    foreach net $exports {
        if {![dict exists $ports $net]} {
            error "$name: net $net has no spine"
        }
        set x [dict get $ports $net]
        box values [expr {$x - 30}]i [expr {$height}]i [expr {$x + 30}]i [expr {$height + 30}]i
        label $net c metal4
        port make $index
        incr index
    }
    set blocks($name) [dict create width $width height [expr {$height + 30}] ports $ports shields $top_shields]
    puts "layout: $name is [expr {$width / 200.0}] um by [expr {$height / 200.0}] um"
}

# Lowest and highest point of a net's spine
proc spine_extent {net channels_of exports height} {
    upvar 1 track track
    set ys {}
    foreach which [dict get $channels_of $net] {
        lappend ys $track($which,$net)
    }
    set top [tcl::mathfunc::max {*}$ys]
    if {[lsearch -exact $exports $net] >= 0} {
        set top $height
    }
    return [list [tcl::mathfunc::min {*}$ys] $top]
}

# Spines that a slot holds, counting the free places around summing nodes
proc spine_span {nets} {
    set count 0
    foreach net $nets {
        incr count [expr {[spaced $net] ? 3 : 1}]
    }
    return $count
}

# Path of a net of the core, or "" for a shared one
proc path_of {net} {
    if {[regexp {^(sum|[tb])([ab])[idpn]*$} $net -> kind path]} {
        return [string toupper $path]
    }
    if {[regexp {^(OUT|SUM|INPUT|MID|POS|NEG|RESET|IB)([AB])(B|P|N)?$} $net -> kind path]} {
        return $path
    }
    return ""
}

# Path A's net of the same role as a path B net of the core, or ""
# Path A lies wholly to the left of path B in the core, so the two can share a track.
proc twin_of {block net} {
    if {$block ne "resonator" || [path_of $net] ne "B"} {
        return ""
    }
    if {[regexp {^(sum|t|b)b(.*)$} $net -> head tail]} {
        return ${head}a$tail
    }
    regexp {^(OUT|SUM|INPUT|MID|POS|NEG|RESET|IB)B(.*)$} $net -> head tail
    return ${head}A$tail
}

# Each path's spines stand beside its own side of the array; shared ones stand at the right. The OTA's
# spines stand at the start of its rows, so that each row's tracks end at its last pin.
proc spine_slot {block net} {
    if {$block eq "resonator_ota"} {
        return ota
    }
    set path [path_of $net]
    if {$path eq "A"} {
        return A
    } elseif {$path eq "B" && $block eq "resonator"} {
        return B
    }
    return right
}

# Order of the tracks in a channel
# In the array, a channel is the mirror image of itself about its VSS track, with paths A and B swapped:
# path A's top plates and summing nodes, path B's bottom plates and outputs, VSS, path A's outputs and
# bottom plates, and path B's top plates and summing nodes. The other path's group then separates each
# path's bottom plates from its top plates.
proc channel_order {block nets} {
    set nets [lsort -command by_rank $nets]
    if {$block ne "resonator_array"} {
        return $nets
    }
    set groups [dict create]
    foreach group {A,top A,bottom B,top B,bottom ,bottom} {
        dict set groups $group {}
    }
    foreach net $nets {
        set group [expr {[rank $net] >= 8 ? "top" : "bottom"}]
        dict lappend groups [path_of $net],$group $net
    }
    return [concat [lreverse [dict get $groups A,top]] [lreverse [dict get $groups B,bottom]] \
                [dict get $groups ,bottom] [dict get $groups A,bottom] [dict get $groups B,top]]
}

# Path B's spines stand in the mirror image of path A's order, so that each net's tracks have the same
# length in both paths
proc mirrored_slot {block slot} {
    return [expr {($block eq "resonator" && $slot eq "B") || ($block eq "resonator_array" && $slot eq "right")}]
}

# MOS item from the size table
proc ota_mos {type key d g s} {
    global size
    return [list mos $type {*}$size($key) $d $g $s]
}

# OTA rows
proc ota_rows {} {
    global cap_side item_gap cap_gap
    # Output and input devices first, next to the spines
    set core_n {}
    foreach {key d g s} {
        M6 OUTP ngp VSS  M6 OUTN ngn VSS  M1 xp INP tail    M1 xn INN tail
        M2 v1p vcn xp    M2 v1n vcn xn    MC pd ctrl ctail  MC pr VCM ctail
        MB0 IB IB VSS    MT tail IB VSS   MCT ctail IB VSS  MSB pbias IB VSS
        MSC vcp IB VSS   MSR vph IB VSS   MRT rtail IB VSS  MCN vcn vcn qcn
        MCR qcn vcn rtail  MRE VDD VCM rtail  MRN vnl vnl VSS
    } {
        lappend core_n [ota_mos nmos $key $d $g $s]
    }
    set core_p {}
    foreach {key d g s} {
        M5 OUTP v1p VDD      M5 OUTN v1n VDD    M3 v1p vcp yp      M3 v1n vcp yn
        M4 yp pd VDD         M4 yn pd VDD       MD pd pd VDD       MD pr pr VDD
        MPB pbias pbias VDD  MPC vcn pbias VDD  MPR vnl pbias VDD  MCP vcp vcp VDD
        MRP vph vph VDD
    } {
        lappend core_p [ota_mos pmos $key $d $g $s]
    }

    # Level-shift refresh and common-mode refresh switches
    set switch_n {}
    set switch_p {}
    foreach side {p n} {
        foreach {bank on off} {1 P1 P2 2 P2 P1} {
            lappend switch_n [ota_mos nmos shift r${bank}b$side $on vnl]
            lappend switch_n [ota_mos nmos shift r${bank}b$side $off ng$side]
            lappend switch_p [ota_mos pmos shift r${bank}a$side ${on}B vph]
            lappend switch_p [ota_mos pmos shift r${bank}a$side ${off}B v1$side]
        }
        set out [string toupper OUT$side]
        foreach {bank hold share} {1 P1 P2 2 P2 P1} {
            foreach {plate node} [list s${bank}o$side VCM s${bank}c$side VCM s${bank}o$side $out s${bank}c$side ctrl] \
                    phase [list $hold $hold $share $share] {
                lappend switch_n [ota_mos nmos refresh $plate $phase $node]
                lappend switch_p [ota_mos pmos refresh $plate ${phase}B $node]
            }
        }
    }

    # Capacitors, top plate first, a row for each side
    # The level-shift capacitor stands next to the spines, so that the output gate's track stays short.
    foreach side {p n} {
        set out [string toupper OUT$side]
        set caps($side) [list [list cap $cap_side(CB) ng$side v1$side] [list cap $cap_side(CC) x$side $out]]
        lappend caps($side) [list cap $cap_side(CR) r1a$side r1b$side] [list cap $cap_side(CR) r2a$side r2b$side]
        lappend caps($side) [list cap $cap_side(CS) ctrl $out]
        lappend caps($side) [list cap $cap_side(CSR) s1c$side s1o$side] [list cap $cap_side(CSR) s2c$side s2o$side]
    }
    set rows {}
    foreach {gap items} [list $item_gap $core_n $item_gap $switch_n $item_gap $core_p $item_gap $switch_p \
                             $cap_gap $caps(p) $cap_gap $caps(n)] {
        lappend rows [list $gap [concat [list [list slot ota]] $items]]
    }
    return $rows
}

# Array of unit capacitors: 4 by 8 active units in a ring of dummies
# Each group's units are point-symmetric about the centre, and paths A and B alternate like a chessboard.
# The right half is flipped, so that path B's units and their pins are the mirror image of path A's.
proc array_rows {} {
    global cap_unit array_gap
    set pairs {
        {0 0} {A dp} {0 2} {A ip} {0 4} {A fp} {0 6} {A dn}
        {1 1} {A dp} {1 3} {A fn} {1 5} {A in} {1 7} {A dn}
        {0 7} {B dp} {0 5} {B ip} {0 3} {B fp} {0 1} {B dn}
        {1 6} {B dp} {1 4} {B fn} {1 2} {B in} {1 0} {B dn}
    }
    foreach {place group} $pairs {
        lassign $place row column
        set unit($row,$column) $group
        set unit([expr {3 - $row}],[expr {7 - $column}]) $group
    }
    set rows {}
    for {set row -1} {$row <= 4} {incr row} {
        set items {}
        for {set column -1} {$column <= 8} {incr column} {
            if {[info exists unit($row,$column)]} {
                lassign $unit($row,$column) path branch
                set p [string tolower $path]
                switch -- $branch {
                    fp {set nets [list sum${p}p OUT${path}P]}
                    fn {set nets [list sum${p}n OUT${path}N]}
                    ip {set nets [list t${p}ip b${p}ip]}
                    in {set nets [list t${p}in b${p}in]}
                    dp {set nets [list t${p}dp b${p}dp]}
                    dn {set nets [list t${p}dn b${p}dn]}
                }
            } else {
                set nets {VSS VSS}
            }
            lappend items [list cap $cap_unit {*}$nets [expr {$column >= 4 ? "h" : ""}]]
        }
        lappend rows [list $array_gap [concat [list [list slot A]] $items]]
    }
    return $rows
}

# Switches of one path: CF reset, CI top and bottom plates, 2CF plates
proc path_switches {path type} {
    global switch_l_n switch_l_p reset_w ci_switch_w cf2_switch_w
    set p [string tolower $path]
    if {$path eq "A"} {
        set hold P1
        set share P2
        set early P1E
    } else {
        set hold P2
        set share P1
        set early P2E
    }
    set suffix [expr {$type eq "pmos" ? "B" : ""}]
    set l [expr {$type eq "pmos" ? $switch_l_p : $switch_l_n}]
    set sides {}
    foreach side {p n} other {n p} {
        set items {}
        set sign [string toupper $side]
        set inverse [string toupper $other]
        set reference [expr {$side eq "p" ? "VREFP" : "VREFN"}]
        set opposite [expr {$side eq "p" ? "VREFN" : "VREFP"}]
        lappend items [list mos $type $reset_w $l 1 sum$p$side RESET$path$suffix OUT$path$sign bare]
        lappend items [list mos $type $cf2_switch_w $l 1 b${p}d$side $hold$suffix OUT$path$inverse]
        lappend items [list mos $type $cf2_switch_w $l 1 b${p}d$side $share$suffix VCM]
        lappend items [list mos $type $cf2_switch_w $l 1 t${p}d$side $early$suffix VCM]
        lappend items [list mos $type $cf2_switch_w $l 1 t${p}d$side SUM$path$suffix sum$p$side]
        lappend items [list mos $type $ci_switch_w $l 1 t${p}i$side $early$suffix VCM]
        lappend items [list mos $type $ci_switch_w $l 1 t${p}i$side SUM$path$suffix sum$p$other]
        lappend items [list mos $type $ci_switch_w $l 1 b${p}i$side INPUT$path$suffix IN$sign]
        lappend items [list mos $type $ci_switch_w $l 1 b${p}i$side MID$path$suffix VCM]
        lappend items [list mos $type $ci_switch_w $l 1 b${p}i$side POS$path$suffix $reference]
        lappend items [list mos $type $ci_switch_w $l 1 b${p}i$side NEG$path$suffix $opposite]
        lappend sides $items
    }

    # Side n is the mirror image of side p, so that each reset switch's output stripe is at an outer end,
    # and path B is the mirror image of path A. The 2CF switch that takes the opposite output stands next to
    # each reset switch, so that the summing-node stripe between them couples to both outputs about equally
    # and the two couplings cancel in the differential signal.
    lassign $sides items mirrored
    foreach item [lreverse $mirrored] {
        lappend items [mirror $item]
    }
    if {$path eq "B"} {
        set items [lmap item [lreverse $items] {mirror $item}]
    }
    return $items
}

# Width that a run of items takes in a row
proc items_width {items gap} {
    set width 0
    foreach item $items {
        set info [describe $item]
        incr width [expr {[dict get $info right] - [dict get $info left] + $gap}]
    }
    return $width
}

# MOS item with its stripes in the opposite order
proc mirror {item} {
    lassign $item kind type w l nf d g s bare
    return [list $kind $type $w $l $nf $s $g $d {*}$bare]
}

# Build the OTA, the array and the core
set ota_ports {VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B}
build_block resonator_ota [ota_rows] $ota_ports

set array_nets {VSS}
foreach p {a b} {
    set path [string toupper $p]
    lappend array_nets sum${p}p OUT${path}P sum${p}n OUT${path}N
    foreach branch {ip in dp dn} {
        lappend array_nets t$p$branch b$p$branch
    }
}
build_block resonator_array [array_rows] $array_nets

set core_ports {VDD VSS INP INN VREFP VREFN VCM P1 P1B P2 P2B P1E P1EB P2E P2EB
    SUMA SUMAB INPUTA INPUTAB MIDA MIDAB POSA POSAB NEGA NEGAB RESETA RESETAB
    SUMB SUMBB INPUTB INPUTBB MIDB MIDBB POSB POSBB NEGB NEGBB RESETB RESETBB
    IBA IBB OUTAP OUTAN OUTBP OUTBN}
set ota_a [dict create VDD VDD VSS VSS INP suman INN sumap OUTP OUTAP OUTN OUTAN VCM VCM IB IBA \
               P1 P1 P1B P1B P2 P2 P2B P2B]
set ota_b [dict create VDD VDD VSS VSS INP sumbn INN sumbp OUTP OUTBP OUTN OUTBN VCM VCM IB IBB \
               P1 P2 P1B P2B P2 P1 P2B P1B]
set array_map [dict create]
foreach net $array_nets {
    dict set array_map $net $net
}

# OTA A is mirrored so that its spines face slot A. Path A's switches end at its slot, as path B's start at
# its own, so that both paths' tracks are short.
set current_block resonator
load resonator -silent
set rows [list \
    [list 600 [list [list inst resonator_ota h $ota_a] [list mark slot_a] [list slot A] \
                   [list inst resonator_array "" $array_map] [list slot B] [list mark ota_b] \
                   [list inst resonator_ota "" $ota_b]]]]
foreach type {nmos pmos} {
    set switches_a [path_switches A $type]
    lappend rows [list $item_gap [concat [list [list at slot_a [items_width $switches_a $item_gap]]] $switches_a \
                                      [list [list at ota_b]] [path_switches B $type]]]
}
build_block resonator $rows $core_ports

# Write the core with its cells
select top cell
cd $out_dir
writeall force
gds write resonator.gds
puts "layout: wrote [file join $out_dir resonator.gds]"
quit -noprompt
