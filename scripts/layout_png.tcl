# Layout picture
# Generates the datasheet's picture of a cell from its GDS, through Magic's CIF output and gnuplot.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cif.tcl]

# Drawn layers, bottom first: CIF name, legend, colour
set layers {
    DIFF Activ     #2ca02c
    POLY GatPoly   #d62728
    MET1 Metal1    #1f77b4
    MET2 Metal2    #9467bd
    MET3 Metal3    #ff7f0e
    MET4 Metal4    #17becf
    MET5 Metal5    #e377c2
    MET6 TopMetal1 #7f7f7f
    MIM  MIM       #8c564b
}
set margin 5.0

# Stop with a message and a failing status
proc fail {message} {
    puts stderr "layout_png: $message"
    exit 1
}

# Read the arguments
if {[llength $argv] < 2 || [llength $argv] > 4} {
    puts stderr "usage: tclsh scripts/layout_png.tcl GDS PNG ?CELL? ?WIDTH?"
    exit 2
}
lassign $argv gds image cell width
if {$cell eq ""} {
    set cell resonator
}
if {$width eq ""} {
    set width 1200
}
if {![string is integer -strict $width] || $width < 200} {
    fail "width $width is not a number of pixels of 200 or more"
}
set gds [file normalize $gds]
set image [file normalize $image]
if {![file readable $gds]} {
    fail "no GDS at $gds, run make layout first"
}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $magicrc]} {
    fail "no Magic startup file at $magicrc"
}
set work [file join $root build layout_png]
file delete -force $work
file mkdir $work

# Flatten the cell in Magic and write it as CIF
# Magic's own plot command draws nothing without a display, so the picture is drawn by gnuplot instead.
puts "layout_png: flattening $cell of [file tail $gds] with Magic"
set cif [file join $work $cell.cif]
set handle [open [file join $work flatten.tcl] w]
puts $handle [join [list \
    [list gds read $gds] \
    [list if "\[lsearch -exact \[cellname list allcells\] $cell\] < 0" \
        "puts {layout_png: no cell $cell}\nquit -noprompt"] \
    [list load $cell] \
    [list flatten ${cell}_flat] \
    [list load ${cell}_flat] \
    [list cif write [file rootname $cif]] \
    {quit -noprompt}] \n]
close $handle
set log [file join $work magic.log]
set here [pwd]
cd $work
set status [catch {exec magic -dnull -noconsole -rcfile $magicrc flatten.tcl >& $log} message]
cd $here
if {$status} {
    fail "Magic failed ($message), see $log"
}
if {![file exists $cif] || [file size $cif] == 0} {
    set handle [open $log r]
    set lines [split [read $handle] \n]
    close $handle
    set reason [lsearch -inline -glob $lines "Error*"]
    if {$reason ne ""} {
        fail "Magic wrote no CIF ($reason), see $log"
    }
    if {[lsearch -glob $lines "layout_png: no cell*"] >= 0} {
        fail "[file tail $gds] holds no cell $cell"
    }
    fail "Magic wrote no CIF, see $log"
}

# Read the boxes and polygons
set handle [open $cif r]
set text [read $handle]
close $handle
if {[catch {cif::parse $text} shapes]} {
    fail "cannot parse $cif: $shapes"
}
set count 0
dict for {name list} $shapes {
    incr count [llength $list]
}
puts "layout_png: read $count shapes on [dict size $shapes] layers"

# Write each drawn layer's shapes as closed outlines for gnuplot
set plots {}
foreach {name legend colour} $layers {
    if {![dict exists $shapes $name]} {
        continue
    }
    set path [file join $work $name.dat]
    set handle [open $path w]
    foreach shape [dict get $shapes $name] {
        set points [lrange $shape 1 end]
        if {[lindex $shape 0] eq "box"} {
            lassign $points x1 y1 x2 y2
            set points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
        }
        foreach {x y} [list {*}$points {*}[lrange $points 0 1]] {
            puts $handle "$x $y"
        }
        puts $handle ""
    }
    close $handle
    lappend plots "'$path' using 1:2 with filledcurves closed fillcolor rgb '$colour'\
        fillstyle transparent solid 0.5 border lc rgb '$colour' title '$legend'"
}
if {[llength $plots] == 0} {
    fail "$cell holds none of the layers [lmap {name legend colour} $layers {set legend}]"
}

# Size the picture to the cell, with room for the axes and the legend
lassign [cif::extent $shapes] left bottom right top
set left [expr {$left - $margin}]
set bottom [expr {$bottom - $margin}]
set right [expr {$right + $margin}]
set top [expr {$top + $margin}]
set height [expr {round(($width - 110) * ($top - $bottom) / ($right - $left)) + 130}]

# Draw the picture in the work folder, so that a failed run leaves the old one in place
puts "layout_png: drawing [llength $plots] layers with gnuplot"
set drawn [file join $work [file tail $image]]
set script [file join $work layout.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size $width,$height font 'Sans,10'"
puts $handle "set output '$drawn'"
puts $handle "set size ratio -1"
puts $handle "set xrange \[$left:$right\]"
puts $handle "set yrange \[$bottom:$top\]"
puts $handle "set xlabel 'x (um)'"
puts $handle "set ylabel 'y (um)'"
puts $handle "set key outside below horizontal"
puts $handle "plot [join $plots {, }]"
close $handle
if {[catch {exec gnuplot $script 2>@1} message]} {
    fail "gnuplot failed on $script: $message"
}
if {![file exists $drawn] || [file size $drawn] == 0} {
    fail "gnuplot wrote no $drawn"
}
file mkdir [file dirname $image]
file copy -force $drawn $image
puts "layout_png: wrote $image, $width by $height"
