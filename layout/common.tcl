# ----------------------------------------------------------------------------
# common.tcl   Drawing procedures shared by the layout scripts
# ----------------------------------------------------------------------------
# Units: micrometres. Magic's internal unit here is 5 nm (magscale 1 2).
namespace eval cf {}

# stack order
set cf::stack {li m1 m2 m3 m4}
set cf::cut   {li,m1 viali  m1,m2 via1  m2,m3 via2  m3,m4 via3}
# contact square, pad on each metal: kit minima (mcon.1, via.1a + 2 via.4a, via2, via3) and a
# pad that meets each metal's enclosure and area rules
set cf::cutsize {viali 0.17 via1 0.26 via2 0.28 via3 0.32}
set cf::pad     {li 0.33 m1 0.34 m2 0.40 m3 0.50 m4 0.50}
set cf::layer   {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}

proc cf::um {v} { return "[format %.3f $v]um" }

proc cf::rect {layer x1 y1 x2 y2} {
    box [cf::um $x1] [cf::um $y1] [cf::um $x2] [cf::um $y2]
    paint [dict get $cf::layer $layer]
}

# wire: a straight segment of width w from (x1,y1) to (x2,y2), horizontal or vertical
proc cf::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    cf::rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# via stack centred at (x,y) from layer a up to layer b
proc cf::via {a b x y} {
    set i [lsearch $cf::stack $a]
    set j [lsearch $cf::stack $b]
    if {$i < 0 || $j < 0 || $i >= $j} { error "cf::via: no stack from $a to $b" }
    for {set k $i} {$k <= $j} {incr k} {
        set l [lindex $cf::stack $k]
        set p [expr {[dict get $cf::pad $l] / 2.0}]
        cf::rect $l [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    for {set k $i} {$k < $j} {incr k} {
        set c [dict get $cf::cut "[lindex $cf::stack $k],[lindex $cf::stack [expr {$k + 1}]]"]
        set s [expr {[dict get $cf::cutsize $c] / 2.0}]
        box [cf::um [expr {$x - $s}]] [cf::um [expr {$y - $s}]] [cf::um [expr {$x + $s}]] [cf::um [expr {$y + $s}]]
        paint $c
    }
}

# pin: metal rectangle, label and port in the top cell
proc cf::pin {name layer x1 y1 x2 y2 {use signal}} {
    cf::rect $layer $x1 $y1 $x2 $y2
    box [cf::um $x1] [cf::um $y1] [cf::um $x2] [cf::um $y2]
    label $name c [dict get $cf::layer $layer]
    port make
    port use $use
}

# device from the kit's generator, centred at (x,y); returns its generated cell's name
proc cf::device {type inst x y args} {
    # the generator puts the fixed box's lower left at the box, and the device's centre is the
    # cell's origin; the generated cell is read from the selection, since `cellname list self`
    # names the selected cell after a generation
    box [cf::um $x] [cf::um $y] [cf::um $x] [cf::um $y]
    magic::gencell sky130::$type $inst {*}$args
    select cell $inst
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    set f [cellname list property $cell FIXED_BBOX]
    # a device drawn with no guard ring has no fixed box: its own box stands in
    if {$f eq ""} {
        select clear
        pushstack $cell
        select top cell
        set f [box values]
        popstack
        select cell $inst
    }
    move [cf::um [expr {[lindex $f 0] * 0.005}]] [cf::um [expr {[lindex $f 1] * 0.005}]]
    select clear
    return $cell
}

# save: the cell and its generated devices as .mag, its GDS and its LEF abstract in build/layout;
# prints Magic's DRC count, and stops the script with an error on any violation
proc cf::finish {cell} {
    select top cell
    drc on
    drc check
    drc catchup
    set n 0
    foreach {why rects} [drc listall why] { incr n [llength $rects] }
    set out build/layout
    file mkdir $out
    set here [pwd]
    cd $out
    writeall force
    gds write $cell.gds
    lef write $cell.lef
    cd $here
    puts "layout $cell: Magic DRC $n"
    if {$n != 0} {
        puts [drc listall why]
        error "layout $cell: $n DRC violations"
    }
}
