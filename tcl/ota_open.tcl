# OTA loops opened in an extracted netlist

namespace eval ::otaopen {
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos cap_cmim}

    # Ports of the wrapper that the drawn-OTA deck places, in the deck's order
    variable ports {
        vdd vss inp inn vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb held_on held_off
        sum sumb input inputb mid midb pos posb reset resetb iba ibb outp outn peer_outp peer_outn
        outp_core outn_core sump_in vdd_ota sump sumn ctrl v1p v1n ngp ngn vph vnl
        peer_ctrl peer_v1p peer_v1n peer_ngp peer_ngn peer_vph peer_vnl
    }

    # Each OTA's moves, and the wrapper node of each net of the opened core
    # Each output stage is found by its gates and its Miller capacitor's inner plate, the input gate by the
    # pair's tail, and the supply by every device on a net of the OTA. The deck's p1 and p2 are the
    # holding and integrating phases of the path under test, which are phi2 and phi1 for path B. The
    # other path is held cleared, and its OTA's sense and level-shift nets get DC paths in the deck.
    variable otas [dict create \
        a [dict create \
               moves {
                   {OUTAP xotaa_xamplifier_v1p xotaa_outp}
                   {OUTAP xotaa_xamplifier_ngp xotaa_outp}
                   {OUTAP xotaa_xamplifier_xp xotaa_outp}
                   {OUTAN xotaa_xamplifier_v1n xotaa_outn}
                   {OUTAN xotaa_xamplifier_ngn xotaa_outn}
                   {OUTAN xotaa_xamplifier_xn xotaa_outn}
                   {sumap xotaa_xamplifier_tail xotaa_inn}
                   {VDD xotaa_* xotaa_vdd}
               } \
               connections {
                   VDD vdd VSS vss INP inp INN inn VREFP vrefp VREFN vrefn VCM vcm
                   P1 p1 P1B p1b P2 p2 P2B p2b P1E p1e P1EB p1eb P2E held_on P2EB held_off
                   SUMA sum SUMAB sumb INPUTA input INPUTAB inputb MIDA mid MIDAB midb
                   POSA pos POSAB posb NEGA pos NEGAB posb RESETA reset RESETAB resetb
                   SUMB held_off SUMBB held_on INPUTB held_off INPUTBB held_on MIDB held_on MIDBB held_off
                   POSB held_off POSBB held_on NEGB held_off NEGBB held_on RESETB held_on RESETBB held_off
                   IBA iba IBB ibb OUTAP outp OUTAN outn OUTBP peer_outp OUTBN peer_outn
                   xotaa_outp outp_core xotaa_outn outn_core xotaa_inn sump_in xotaa_vdd vdd_ota
                   sumap sump suman sumn xotaa_ctrl ctrl
                   xotaa_xamplifier_v1p v1p xotaa_xamplifier_v1n v1n xotaa_xamplifier_ngp ngp
                   xotaa_xamplifier_ngn ngn xotaa_xamplifier_vph vph xotaa_xamplifier_vnl vnl
                   xotab_ctrl peer_ctrl xotab_xamplifier_v1p peer_v1p xotab_xamplifier_v1n peer_v1n
                   xotab_xamplifier_ngp peer_ngp xotab_xamplifier_ngn peer_ngn
                   xotab_xamplifier_vph peer_vph xotab_xamplifier_vnl peer_vnl
               }] \
        b [dict create \
               moves {
                   {OUTBP xotab_xamplifier_v1p xotab_outp}
                   {OUTBP xotab_xamplifier_ngp xotab_outp}
                   {OUTBP xotab_xamplifier_xp xotab_outp}
                   {OUTBN xotab_xamplifier_v1n xotab_outn}
                   {OUTBN xotab_xamplifier_ngn xotab_outn}
                   {OUTBN xotab_xamplifier_xn xotab_outn}
                   {sumbp xotab_xamplifier_tail xotab_inn}
                   {VDD xotab_* xotab_vdd}
               } \
               connections {
                   VDD vdd VSS vss INP inp INN inn VREFP vrefp VREFN vrefn VCM vcm
                   P1 p2 P1B p2b P2 p1 P2B p1b P1E held_on P1EB held_off P2E p1e P2EB p1eb
                   SUMA held_off SUMAB held_on INPUTA held_off INPUTAB held_on MIDA held_on MIDAB held_off
                   POSA held_off POSAB held_on NEGA held_off NEGAB held_on RESETA held_on RESETAB held_off
                   SUMB sum SUMBB sumb INPUTB input INPUTBB inputb MIDB mid MIDBB midb
                   POSB pos POSBB posb NEGB pos NEGBB posb RESETB reset RESETBB resetb
                   IBA iba IBB ibb OUTAP peer_outp OUTAN peer_outn OUTBP outp OUTBN outn
                   xotab_outp outp_core xotab_outn outn_core xotab_inn sump_in xotab_vdd vdd_ota
                   sumbp sump sumbn sumn xotab_ctrl ctrl
                   xotab_xamplifier_v1p v1p xotab_xamplifier_v1n v1n xotab_xamplifier_ngp ngp
                   xotab_xamplifier_ngn ngn xotab_xamplifier_vph vph xotab_xamplifier_vnl vnl
                   xotaa_ctrl peer_ctrl xotaa_xamplifier_v1p peer_v1p xotaa_xamplifier_v1n peer_v1n
                   xotaa_xamplifier_ngp peer_ngp xotaa_xamplifier_ngn peer_ngn
                   xotaa_xamplifier_vph peer_vph xotaa_xamplifier_vnl peer_vnl
               }]]

    # Figures of each deck, all of them with the loops and the rest without
    variable figures {
        out_cm_holding_v out_cm_integrating_v out_cm_clear_v sum_cm_holding_v sum_cm_integrating_v
        sum_cm_clear_v supply_ua supply_clocked_ua sense_offset_mv clocked_passes shift_offset_mv
        dc_gain_db noise_in_uv_estimate noise_in_nv_estimate noise_out_uv_estimate
    }
    variable loopFigures {
        gain_swing_db pm_diff_deg pm_diff_holding_deg pm_diff_integrating_deg pm_diff_clear_deg
        ugf_integrating_mhz pm_cm_deg pm_cm_holding_deg pm_cm_integrating_deg pm_cm_clear_deg
    }

    # Which way each figure that the two OTAs share is worse
    variable worseWay {
        dc_gain_db lower gain_swing_db lower pm_diff_deg lower pm_cm_deg lower ugf_integrating_mhz lower
        supply_ua higher noise_in_uv_estimate higher noise_in_nv_estimate higher
        noise_out_uv_estimate higher gmin_shift_mv higher
    }
}

# Join continuation lines, so that each element stands on one line
proc ::otaopen::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "otaopen: the netlist opens with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# The nodes of a device instance and the index of its model word, or "" for any other line
proc ::otaopen::device {line} {
    variable devices
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return ""
    }
    set model [llength $words]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set model $index
            break
        }
    }
    incr model -1
    if {[lsearch -exact $devices [string tolower [lindex $words $model]]] < 0} {
        return ""
    }
    if {$model < 3} {
        error "otaopen: too few nodes in: $line"
    }
    foreach word [lrange $words [expr {$model + 1}] end] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $word]} {
            error "otaopen: '$word' is no key=value in: $line"
        }
    }
    return [list $words $model]
}

# The lines of one subcircuit, from .subckt to .ends
proc ::otaopen::body {text cell} {
    set found {}
    set inside 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            if {$inside} {
                error "otaopen: a .subckt opens inside $cell"
            }
            if {[lindex $words 1] eq [string tolower $cell]} {
                if {[llength $found] > 0} {
                    error "otaopen: $cell is defined twice"
                }
                set inside 1
            }
        }
        if {$inside} {
            lappend found $line
            if {[lindex $words 0] eq ".ends"} {
                set inside 0
            }
        }
    }
    if {$inside} {
        error "otaopen: $cell has no .ends"
    }
    if {[llength $found] == 0} {
        error "otaopen: no subcircuit $cell in the netlist"
    }
    return $found
}

# Copy cell as name with the moves applied
# A flat extraction joins an OTA's output devices and the wiring that they drive in one net, which leaves a
# loop-gain bench nowhere to break the loop. Only device instances move, so the extracted wire capacitors stay
# on the net they were drawn on, and the wiring stays on the load side.
# Each move {net inner node} takes every device that has a terminal on net and another on a net matching
# the glob pattern inner, and puts its terminals on net onto node. Moves apply in order, each on the result
# of the ones before. A move that finds no device is an error, so a netlist that lacks the stage fails.
# Returns a dict: text, the new subcircuit, and moved, the terminals moved by each move.
proc ::otaopen::cut {text cell name moves} {
    set body [body $text $cell]
    set header [regexp -all -inline {\S+} [lindex $body 0]]
    if {[llength $header] < 3} {
        error "otaopen: $cell has no ports"
    }

    # Refuse a new node that the cell already uses
    set used {}
    foreach line [lrange $body 1 end-1] {
        foreach word [regexp -all -inline {\S+} $line] {
            dict set used [string tolower $word] 1
        }
    }
    foreach word [lrange $header 2 end] {
        dict set used [string tolower $word] 1
    }
    set added {}
    foreach move $moves {
        if {[llength $move] != 3} {
            error "otaopen: a move is net, inner pattern and node, not '$move'"
        }
        set node [lindex $move 2]
        if {[dict exists $used [string tolower $node]] && $node ni $added} {
            error "otaopen: $node is already a net of $cell"
        }
        if {$node ni $added} {
            lappend added $node
        }
    }

    # Apply the moves
    set moved {}
    foreach move $moves {
        lassign $move net inner node
        set count 0
        for {set index 1} {$index < [llength $body] - 1} {incr index} {
            set parsed [device [lindex $body $index]]
            if {$parsed eq ""} {
                continue
            }
            lassign $parsed words model
            set nodes [lrange $words 1 [expr {$model - 1}]]
            set onNet [lsearch -all -exact -nocase $nodes $net]
            if {[llength $onNet] == 0} {
                continue
            }
            set picked 0
            foreach other $nodes {
                if {![string equal -nocase $other $net] && [string match -nocase $inner $other]} {
                    set picked 1
                }
            }
            if {!$picked} {
                continue
            }
            foreach position $onNet {
                lset words [expr {$position + 1}] $node
                incr count
            }
            lset body $index [join $words]
        }
        if {$count == 0} {
            error "otaopen: no device of $cell joins $net to $inner"
        }
        lappend moved $count
    }

    # Rename the cell and add the new nodes to its ports
    lset body 0 [join [concat [list [lindex $header 0] $name] [lrange $header 2 end] $added]]
    lset body end ".ends $name"
    return [dict create text [join $body \n] moved $moved]
}

# Connect a cell to the ports of a wrapper around it
# connections pairs nets of the cell with wrapper ports. A net inside the cell becomes a port of it, so
# that a deck reaches the net under the wrapper's name. Every port of the cell and every wrapper port
# must be connected. Returns the cell with its new ports, followed by the wrapper.
proc ::otaopen::wrap {text cell wrapper ports connections} {
    set body [body $text $cell]
    set header [regexp -all -inline {\S+} [lindex $body 0]]
    set cellPorts [lrange $header 2 end]
    if {[llength $connections] % 2} {
        error "otaopen: the connections are not pairs of net and port"
    }

    # Read the connections
    set used {}
    foreach line [lrange $body 1 end-1] {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            dict set used [string tolower $word] 1
        }
    }
    set wanted {}
    foreach {net port} $connections {
        set key [string tolower $net]
        if {[dict exists $wanted $key]} {
            error "otaopen: $net is connected twice"
        }
        if {$port ni $ports} {
            error "otaopen: $port is no port of $wrapper"
        }
        dict set wanted $key $port
    }

    # Make the inner nets ports
    set known [string tolower $cellPorts]
    foreach {net port} $connections {
        if {[string tolower $net] in $known} {
            continue
        }
        if {![dict exists $used [string tolower $net]]} {
            error "otaopen: $net is no net of $cell"
        }
        lappend cellPorts $net
        lappend known [string tolower $net]
    }

    # Connect every port
    set nodes {}
    foreach port $cellPorts {
        set key [string tolower $port]
        if {![dict exists $wanted $key]} {
            error "otaopen: port $port of $cell is connected to nothing"
        }
        lappend nodes [dict get $wanted $key]
    }
    set reached [dict values $wanted]
    foreach port $ports {
        if {$port ni $reached} {
            error "otaopen: port $port of $wrapper is connected to nothing"
        }
    }
    lset body 0 [join [concat [lrange $header 0 1] $cellPorts]]
    lappend body ".subckt $wrapper [join $ports]" "Xcore [join $nodes] $cell" ".ends $wrapper"
    return [join $body \n]
}

# The deck of one OTA: the template with the corner's header, the netlist and the opened core after its title
# Without loops, the deck measures only what the gain and the noise need.
proc ::otaopen::deck {template header netlist opened loops} {
    set lines [split $template \n]
    set title [lindex $lines 0]
    if {[string match {[.*+]*} $title] || [string trim $title] eq ""} {
        error "otaopen: the deck has no title line"
    }
    set body [lrange $lines 1 end]
    set switch [lsearch -all -exact $body "set loops = 1"]
    if {[llength $switch] != 1} {
        error "otaopen: the deck does not set loops exactly once"
    }
    if {!$loops} {
        lset body $switch "set loops = 0"
    }
    return [join [list $title ".include $header" ".include $netlist" ".include $opened" {*}$body] \n]
}

# CPU seconds of the children in the output of sh's times
proc ::otaopen::childSeconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} {
        error "otaopen: unreadable times: '$text'"
    }
    set seconds 0.0
    foreach field [regexp -all -inline {\S+} [lindex $lines 1]] {
        if {![regexp {^(\d+)m([0-9.]+)s$} $field -> minutes rest]} {
            error "otaopen: unreadable times: '$text'"
        }
        set seconds [expr {$seconds + 60 * $minutes + $rest}]
    }
    return $seconds
}

# Run the deck ota.sp of each folder, side by side
# Returns each folder's log and the CPU seconds of its ngspice. Once every run has ended, fails when
# any ngspice failed, reported an error, or stopped before the end of its deck.
proc ::otaopen::simulate {folders} {
    set here [pwd]
    set channels {}
    foreach folder $folders {
        cd $folder
        lappend channels [open |[list sh -c {ngspice -b ota.sp > ota.log 2>&1; status=$?; times; exit $status}] r]
        cd $here
    }

    # Wait for each run and check its log
    set results {}
    set problems {}
    foreach folder $folders channel $channels {
        set times [read $channel]
        if {[catch {close $channel} message]} {
            lappend problems "ngspice failed in $folder: $message"
            continue
        }
        if {[catch {childSeconds $times} seconds]} {
            lappend problems $seconds
            continue
        }
        set handle [open [file join $folder ota.log] r]
        set output [read $handle]
        close $handle
        if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Timestep too small).*$} $output line]} {
            lappend problems "ngspice reported in $folder: $line"
        } elseif {![regexp -line {^\W*ota: end of deck} $output]} {
            lappend problems "ngspice stopped before the end of the deck in $folder"
        } else {
            dict set results $folder [dict create output $output cpu_s $seconds]
        }
    }
    if {[llength $problems] > 0} {
        error "otaopen: [join $problems "\notaopen: "]"
    }
    return $results
}

# Open each OTA's loops in the netlist and run its deck in a folder of its own under folder
# Returns, for OTA a and b, its figures (none when its deck refused to measure), whether it refused, the
# CPU seconds of its ngspice and its folder. Without loops, only the gain and noise figures are read.
proc ::otaopen::run {folder root header netlist {loops 1}} {
    variable otas
    variable ports
    variable figures
    variable loopFigures

    # Write each OTA's opened core and deck
    set text [blocks::slurp $netlist]
    set template [blocks::slurp [file join $root bench ota_drawn.sp]]
    set folders {}
    set labels {}
    dict for {ota setup} $otas {
        set label "OTA [string toupper $ota]"
        lappend labels $label
        set moves [dict get $setup moves]
        set cut [cut $text resonator resonator_open $moves]
        foreach move $moves count [dict get $cut moved] {
            puts "ota: $label: moved $count terminals of [lindex $move 0] next to [lindex $move 1] onto [lindex $move 2]"
        }
        set otaFolder [file join $folder $ota]
        file mkdir $otaFolder
        set opened [file join $otaFolder resonator_open.spice]
        set handle [open $opened w]
        puts $handle [wrap [dict get $cut text] resonator_open ota_open $ports [dict get $setup connections]]
        close $handle
        set handle [open [file join $otaFolder ota.sp] w]
        puts $handle [deck $template $header $netlist $opened $loops]
        close $handle
        lappend folders $otaFolder
    }

    # Run the decks
    puts "ota: running ngspice for [join $labels { and }] side by side in $folder"
    set results [simulate $folders]

    # Pass on each deck's progress and read its figures
    set required $figures
    if {$loops} {
        lappend required {*}$loopFigures
    }
    set runs {}
    foreach ota [dict keys $otas] otaFolder $folders {
        set label "OTA [string toupper $ota]"
        set output [dict get $results $otaFolder output]
        foreach line [split $output \n] {
            set line [string trim $line \"]
            if {[string match "ota: *" $line] && $line ne "ota: end of deck"} {
                puts "ota: $label: [string range $line 5 end]"
            }
        }
        set seconds [dict get $results $otaFolder cpu_s]
        puts [format "ota: %s: ngspice took %.1f s of CPU" $label $seconds]
        set refused [regexp -line {^\W*ota: refusing to measure} $output]
        set values {}
        if {!$refused} {
            set values [blocks::figures $output $required]
        }
        dict set runs $ota [dict create figures $values refused $refused cpu_s $seconds folder $otaFolder]
    }
    return $runs
}

# The worse of two OTAs' figures, for each name
# Returns each name with the value that the worse OTA printed. A name that either OTA lacks fails.
proc ::otaopen::worse {a b names} {
    variable worseWay
    set result {}
    foreach name $names {
        if {![dict exists $worseWay $name]} {
            error "otaopen: no worse way is known for $name"
        }
        foreach label {A B} values [list $a $b] {
            if {![dict exists $values $name]} {
                error "otaopen: OTA $label has no $name"
            }
            if {![string is double -strict [dict get $values $name]]} {
                error "otaopen: OTA $label's $name is not a number: '[dict get $values $name]'"
            }
        }
        set first [dict get $a $name]
        set second [dict get $b $name]
        set way [dict get $worseWay $name]
        if {($way eq "lower" && $second < $first) || ($way eq "higher" && $second > $first)} {
            dict set result $name $second
        } else {
            dict set result $name $first
        }
    }
    return $result
}
