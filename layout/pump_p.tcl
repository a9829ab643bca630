# ----------------------------------------------------------------------------
# pump_p.tcl   Proportional charge pump layout
# ----------------------------------------------------------------------------
drc off
source layout/common.tcl
load pump_p

# ============================================================================
# Drawing rules of this block
# ============================================================================
# Every device is drawn by the kit's generator with its own guard ring and gate contacts on top
# only. Gates are strapped on the top contacts and rise to m2 tracks above the row; sources, drains
# and the guard ring drop in m1 to m2 tracks below the row. Each track runs right to its net's m3
# spine beside the rows, where the pins are.
set pitch  0.6     ;# m2 track pitch
set margin 1.0     ;# guard ring to the next device: keeps separate n-wells 1.27 um apart
set tracks {}
set right  0.0

proc g {v} { expr {round($v / 0.005) * 0.005} }

# generated device; returns its centre and its guard ring's box in um. Each is generated at a
# place of its own, as the generator places no second instance of a cell on an exact copy of the
# first. The instance's box is read, since the rows need the guard ring's extent: the kit's devices
# are symmetric about their origin, and their well or plate reaches 0.265 um past the guard ring.
set parked 0
proc generate {type inst args} {
    global parked
    set x [cf::um [expr {10000 + 300 * [incr parked]}]]
    box $x 0um $x 0um
    magic::gencell sky130::$type $inst {*}$args
    select clear
    select cell $inst
    lassign [lmap v [box values] {expr {$v * 0.005}}] x1 y1 x2 y2
    select clear
    set hx [expr {($x2 - $x1) / 2 - 0.265}]
    set hy [expr {($y2 - $y1) / 2 - 0.265}]
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {-$hx}] [expr {-$hy}] $hx $hy
}

proc shift {inst dx dy} {
    select cell $inst
    move [cf::um $dx] [cf::um $dy]
    select clear
}

# connection to the track of net in channel
proc tap {chan net x} {
    global tracks
    dict lappend tracks $chan,$net $x
}

# ---- one row: devices left to right, its gate channel above and its source-drain channel below
proc row {ytop devices} {
    global pitch margin chany right
    set x 0.0
    set placed {}
    set top {}
    set bottom {}
    set ymax 0.0
    set ymin 0.0
    foreach d $devices {
        lassign $d kind inst
        switch $kind {
            mos {
                lassign $d kind inst type w l gates cols body
                set f [generate sky130_fd_pr__$type $inst w $w l $l nf [llength $gates] m 1 \
                           guard 1 topc 1 botc 0 full_metal 1]
                set nets [list $gates [concat $cols $body]]
                set ext [list [lindex $f 2] [lindex $f 4]]
            }
            res {
                lassign $d kind inst l hi lo body
                set f [generate sky130_fd_pr__res_xhigh_po_0p69 $inst w 0.69 l $l nx 1 guard 1 full_metal 1]
                set nets [list $hi [list $lo $body]]
                set ext [list [lindex $f 2] [lindex $f 4]]
            }
            cap {
                lassign $d kind inst w hi lo
                set f [generate sky130_fd_pr__cap_mim_m3_1 $inst w $w l $w nx 1 ny 1]
                lset f 3 [expr {[lindex $f 3] - 0.265}]
                # and its channel 1.34 um clear of the capm (capm.11)
                lset f 5 [expr {[lindex $f 5] + 1.265}]
                set nets [list [list $hi $lo] {}]
                # m3 plate: the bottom plate's via strip lies right of the fixed box
                set ext [list [expr {-$w / 2.0 - 0.93}] [expr {$w / 2.0 + 0.93}]]
            }
        }
        set cx [g [expr {$x + $margin - [lindex $ext 0]}]]
        set x [expr {$cx + [lindex $ext 1] + $margin}]
        lappend placed [list $d $cx $f]
        foreach n [lindex $nets 0] { if {[lsearch -exact $top $n] < 0} { lappend top $n } }
        foreach n [lindex $nets 1] { if {[lsearch -exact $bottom $n] < 0} { lappend bottom $n } }
        set ymax [expr {max($ymax, [lindex $f 5])}]
        set ymin [expr {min($ymin, [lindex $f 3])}]
    }
    set right [expr {max($right, $x)}]

    # channel tracks
    set yc [g [expr {$ytop - 0.5 - ([llength $top] - 1) * $pitch - 0.9 - $ymax}]]
    set i 0
    foreach n $top {
        set chany(t$yc,$n) [g [expr {$yc + $ymax + 0.9 + $i * $pitch}]]
        incr i
    }
    set i 0
    foreach n $bottom {
        set chany(b$yc,$n) [g [expr {$yc + $ymin - 0.9 - $i * $pitch}]]
        incr i
    }

    foreach p $placed {
        lassign $p d cx f
        shift [lindex $d 1] [expr {$cx - [lindex $f 0]}] [expr {$yc - [lindex $f 1]}]
        switch [lindex $d 0] {
            mos { draw_mos $d $cx $yc $f }
            res { draw_res $d $cx $yc $f }
            cap { draw_cap $d $cx $yc $f }
        }
    }
    return [g [expr {$yc + $ymin - 0.9 - ([llength $bottom] - 1) * $pitch - 0.5}]]
}

# ---- wiring of one generated device
proc draw_mos {d cx yc f} {
    lassign $d kind inst type w l gates cols body
    set nf [llength $gates]
    set p [expr {$l + 0.29}]
    # diffusion centre and top gate contact, from the generator's drawing with botc 0
    if {[string match nfet* $type]} {
        set dy [expr {$yc - 0.155}]
        set pad [expr {$dy + $w / 2.0 + 0.16}]
    } else {
        set dy [expr {$yc - 0.18}]
        set pad [expr {$dy + $w / 2.0 + 0.205}]
    }
    set hp [expr {max($l - 0.04, 0.29) / 2}]

    # gate straps, one riser a run of fingers on one net
    set j 0
    while {$j < $nf} {
        set net [lindex $gates $j]
        set k $j
        while {$k + 1 < $nf && [lindex $gates [expr {$k + 1}]] eq $net} { incr k }
        set x1 [g [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]]
        set x2 [g [expr {$cx + ($k + 0.5 - $nf / 2.0) * $p}]]
        cf::rect m1 [expr {$x1 - $hp}] [g $pad] [expr {$x2 + $hp}] [g [expr {$pad + 0.23}]]
        set xr [g [expr {$cx + (($j + $k) / 2 + 0.5 - $nf / 2.0) * $p}]]
        link $net $xr [g [expr {$pad + 0.13}]] t$yc 0.26
        set j [expr {$k + 1}]
    }

    # sources and drains
    set i 0
    foreach net $cols {
        link $net [g [expr {$cx + ($i - $nf / 2.0) * $p}]] [g $dy] b$yc 0.23
        incr i
    }

    # guard ring at both lower corners
    foreach gx [list [lindex $f 2] [lindex $f 4]] {
        set x [g [expr {$cx + $gx}]]
        set y [g [expr {$yc + [lindex $f 3]}]]
        cf::via li m1 $x $y
        link $body $x $y b$yc 0.26
    }
}

proc draw_res {d cx yc f} {
    lassign $d kind inst l hi lo body
    # terminal metal of the generated l 4.75 body ends 4.425 um from its centre
    set end [expr {$l / 2.0 + 2.05}]
    link $hi $cx [g [expr {$yc + $end - 0.3}]] t$yc 0.3
    link $lo $cx [g [expr {$yc - $end + 0.3}]] b$yc 0.3
    foreach gx [list [lindex $f 2] [lindex $f 4]] {
        set x [g [expr {$cx + $gx}]]
        set y [g [expr {$yc + [lindex $f 3]}]]
        cf::via li m1 $x $y
        link $body $x $y b$yc 0.26
    }
}

proc draw_cap {d cx yc f} {
    global chany
    lassign $d kind inst w hi lo
    # top plate on m4 at the capm centre, bottom plate on m3 near its right edge
    set xt [g [expr {$cx - 0.73}]]
    set yt $chany(t$yc,$hi)
    cf::wire m4 1.0 $xt [g [expr {$yc + $w / 2.0 - 0.4}]] $xt $yt
    cf::via m2 m4 $xt $yt
    tap t$yc $hi $xt
    set xb [g [expr {$cx + $w / 2.0 - 0.5}]]
    set yb $chany(t$yc,$lo)
    cf::wire m3 1.0 $xb [g [expr {$yc + $w / 2.0}]] $xb $yb
    cf::via m2 m3 $xb $yb
    tap t$yc $lo $xb
}

# m1 up from a gate contact, or down from a column, to the channel's track
proc link {net x y chan w} {
    global chany
    set yt $chany($chan,$net)
    cf::wire m1 $w $x $y $x $yt
    cf::via m1 m2 $x $yt
    tap $chan $net $x
}

# ---- interleaving: units of every net spread evenly along one sequence
proc spread {counts} {
    set items {}
    set k 0
    foreach {net n} $counts {
        for {set i 0} {$i < $n} {incr i} { lappend items [list [expr {($i + 0.5) / $n}] $k $net] }
        incr k
    }
    lmap it [lsort -real -index 0 [lsort -integer -index 1 $items]] { lindex $it 2 }
}

# mirror row: one drain column a pair of fingers, sources shared, a dummy finger at each end
proc mirror {drains gate rail} {
    set cols [list $rail $rail]
    set gates [list $rail]
    foreach dn $drains {
        lappend cols $dn $rail
        lappend gates $gate $gate
    }
    lappend cols $rail
    lappend gates $rail
    list $gates $cols
}

# cascode groups sharing one drain: columns drain, source, drain ... and one gate a group
proc cascode {drain groups} {
    set cols [list $drain]
    set gates {}
    foreach {source gate n} $groups {
        for {set i 0} {$i < $n} {incr i} {
            lappend cols [expr {$i % 2 ? $drain : $source}]
            lappend gates $gate
        }
        lset cols end $drain
    }
    list $gates $cols
}

# ============================================================================
# Rows, top to bottom
# ============================================================================
# ---- p-mos mirrors at vbp
# The 78 drain pairs (source and trim units, the replica, the pd and tg references) are spread
# over three rows so that every trim bit and the replica see the same gradient as MP0.
set sequence [spread {s0 15 ps0 3 ps1 6 ps2 12 ps3 24 pd 10 rp1 5 tg 2 vbp 1}]
set y 0.0
for {set r 0} {$r < 3} {incr r} {
    set drains {}
    for {set j $r} {$j < [llength $sequence]} {incr j 3} { lappend drains [lindex $sequence $j] }
    lassign [mirror $drains vbp vdd] gates cols
    set y [row $y [list [list mos PM$r pfet_01v8 8 2 $gates $cols vdd]]]
}

# ---- p-mos cascodes
lassign [cascode sp {s0 vbpc 30 ps0 gp0 6 ps1 gp1 12 ps2 gp2 24 ps3 gp3 48}] gates cols
lassign [cascode vbn {pd vbpc 20}] gates2 cols2
lassign [cascode rp2 {rp1 vbpc 10}] gates3 cols3
set y [row $y [list \
    [list mos PC0 pfet_01v8 6 0.5 $gates $cols vdd] \
    [list mos PC1 pfet_01v8 6 0.5 $gates2 $cols2 vdd] \
    [list mos PC2 pfet_01v8 6 0.5 $gates3 $cols3 vdd]]]

# ---- up switches, amplifier loads, p-mos bias and logic
# up and its dummy-side switch alternate (ABBA) in four fingers each, on their own n-well at sp
set devices {}
foreach {i s} {0 U 1 D 2 D 3 U 4 U 5 D 6 D 7 U} {
    if {$s eq "U"} {
        lappend devices [list mos SU$i pfet_01v8 6 0.15 upb {sp vp} sp]
    } else {
        lappend devices [list mos SU$i pfet_01v8 6 0.15 up {sp vx} sp]
    }
}
lappend devices \
    [list mos LA pfet_01v8_lvt 2 0.5 {a1 a1 a1 a1} {a1 vdd vbn vdd a1} vdd] \
    [list mos LB pfet_01v8_lvt 4 0.5 {b1 b1 b1 b1} {b1 vdd vx vdd b1} vdd] \
    [list mos MPC pfet_01v8 8 2 vbp {vdd vbnc} vdd] \
    [list mos MPCD pfet_01v8 1.6 2 vbpc {vdd vbpc} vdd] \
    [list mos MPRS pfet_01v8 4 0.15 vss {rp2 vr} rp2] \
    [list mos MNRSP pfet_01v8 4 0.15 vss {rn2 vr} vr] \
    [list mos ME3 pfet_01v8 0.84 0.15 en {vdd vbp} vdd] \
    [list mos MEIP pfet_01v8 0.84 0.15 en {vdd enb} vdd]
for {set k 0} {$k < 4} {incr k} {
    lappend devices \
        [list mos MTIP$k pfet_01v8 0.84 0.15 t$k [list vdd t${k}b] vdd] \
        [list mos MGP2$k pfet_01v8 0.84 0.15 t$k [list vdd gp$k] vdd]
}
set y [row $y $devices]

# ---- down switches, matching amplifier, zero resistor
# switches at the left end, under the up switches and next to the PFD; the amplifier's pairs are
# interdigitated ABBA in one diffusion, so their offset does not follow a gradient
set devices {}
foreach {i s} {0 U 1 D 2 D 3 U 4 U 5 D 6 D 7 U} {
    if {$s eq "U"} {
        lappend devices [list mos SD$i nfet_01v8 6 0.15 dn {sn vp} vss]
    } else {
        lappend devices [list mos SD$i nfet_01v8 6 0.15 dnb {sn vx} vss]
    }
}
lappend devices \
    [list mos MA nfet_01v8_lvt 10 0.5 {vr vp vp vr} {a1 at vbn at a1} vss] \
    [list mos MB nfet_01v8_lvt 10 0.5 {vp vx vx vp} {b1 bt vx bt b1} vss] \
    [list mos MT nfet_01v8 12 2 {tg tg tg tg} {at vss tg vss at} vss] \
    [list res RZ 4.75 vrz vr vss]
set y [row $y $devices]

# ---- n-mos bias and logic
set devices [list \
    [list mos MNCD nfet_01v8 0.42 1.5 vbnc {vss vbnc} vss] \
    [list mos MNRS nfet_01v8 2 0.15 vdd {rn2 vr} vss] \
    [list mos MPRSN nfet_01v8 3 0.15 vdd {rp2 vr} vss] \
    [list mos MEI nfet_01v8 0.42 0.15 en {vss enb} vss] \
    [list mos ME1 nfet_01v8 0.42 0.15 enb {vss ib} vss] \
    [list mos ME2 nfet_01v8 0.42 0.15 enb {vss vbn} vss]]
for {set k 0} {$k < 4} {incr k} {
    lappend devices \
        [list mos MTI$k nfet_01v8 0.42 0.15 t$k [list vss t${k}b] vss] \
        [list mos MGN1$k nfet_01v8 0.42 0.15 t$k [list vbnc gn$k] vss] \
        [list mos MGN2$k nfet_01v8 0.42 0.15 t${k}b [list vss gn$k] vss] \
        [list mos MGP1$k nfet_01v8 0.42 0.15 t$k [list vbpc gp$k] vss]
}
set y [row $y $devices]

# ---- n-mos cascodes
lassign [cascode sn {n0 vbnc 30 nn0 gn0 6 nn1 gn1 12 nn2 gn2 24 nn3 gn3 48}] gates cols
lassign [cascode vbn {nd vbnc 20}] gates2 cols2
lassign [cascode rn2 {rn1 vbnc 10}] gates3 cols3
set y [row $y [list \
    [list mos NC0 nfet_01v8 2 0.5 $gates $cols vss] \
    [list mos NC1 nfet_01v8 2 0.5 $gates2 $cols2 vss] \
    [list mos NC2 nfet_01v8 2 0.5 $gates3 $cols3 vss]]]

# ---- n-mos mirrors at vbn, spread as the p-mos ones
set sequence [spread {n0 15 nn0 3 nn1 6 nn2 12 nn3 24 nd 10 rn1 5}]
for {set r 0} {$r < 3} {incr r} {
    set drains {}
    for {set j $r} {$j < [llength $sequence]} {incr j 3} { lappend drains [lindex $sequence $j] }
    lassign [mirror $drains vbn vss] gates cols
    set y [row $y [list [list mos NM$r nfet_01v8 1.2 2 $gates $cols vss]]]
}

# ---- n-mos mirrors at ib: input diode, vbp and tail references
lassign [mirror [spread {ib 5 bt 6 vbp 1}] ib vss] gates cols
set y [row $y [list \
    [list mos NB nfet_01v8 1.2 2 $gates $cols vss] \
    [list mos MNC nfet_01v8 1.2 2 ib {vss vbpc} vss]]]

# ---- capacitors
set y [row $y [list \
    [list cap CX0 30 vx vss] \
    [list cap CX1 30 vx vss] \
    [list cap CR 14.1 vrz vss]]]
set ybottom $y
set ytop 0.0

# ============================================================================
# Spines, rails and pins
# ============================================================================
# up, upb, dn and dnb come in on the left edge, next to the PFD, each on its own gate track; vp
# leaves on the right edge toward the filter; the other ports are on the top edge. The switch nodes
# take the spines nearest the rows.
set west  {up upb dn dnb}
set north {en t0 t1 t2 t3 ib vbp vbpc vbn vbnc}
set nets {}
dict for {key xs} $tracks {
    set net [lindex [split $key ,] 1]
    dict lappend nets $net $key
}
foreach net $west {
    if {[llength [dict get $nets $net]] != 1} { error "pump_p: $net needs one track to reach the left edge" }
}
set order [concat {vp vx sp sn} $north]
foreach net [lsort [dict keys $nets]] {
    if {$net ni $order && $net ni $west && $net ni {vdd vss} && [llength [dict get $nets $net]] > 1} {
        lappend order $net
    }
}
set xs [g [expr {$right + 2.0}]]
set rail(vss) [expr {$xs + 1.0}]
set x [expr {$xs + 2.8}]
foreach net $order {
    set spine($net) [g $x]
    set x [expr {$x + 0.8}]
}
set rail(vdd) [g [expr {$x + 0.8}]]
set xright [g [expr {$rail(vdd) + 1.0}]]
set spine(vss) $rail(vss)
set spine(vdd) $rail(vdd)

# tracks to their spines, or to the left edge
dict for {key xs} $tracks {
    lassign [split $key ,] chan net
    set yt $chany($key)
    set x1 [tcl::mathfunc::min {*}$xs]
    if {$net in $west} {
        cf::wire m2 0.3 0.15 $yt [tcl::mathfunc::max {*}$xs] $yt
        cf::pin $net m2 0.0 [expr {$yt - 0.15}] 1.0 [expr {$yt + 0.15}]
    } elseif {[info exists spine($net)]} {
        cf::wire m2 0.3 $x1 $yt $spine($net) $yt
        cf::via m2 m3 $spine($net) $yt
        lappend spans($net) $yt
    } else {
        cf::wire m2 0.3 $x1 $yt [tcl::mathfunc::max {*}$xs] $yt
    }
}
foreach net $order {
    set y1 [tcl::mathfunc::min {*}$spans($net)]
    set y2 [tcl::mathfunc::max {*}$spans($net)]
    if {$net in $north} {
        cf::wire m3 0.3 $spine($net) $y1 $spine($net) $ytop
        cf::pin $net m3 [expr {$spine($net) - 0.15}] [expr {$ytop - 1.0}] [expr {$spine($net) + 0.15}] $ytop
    } else {
        cf::wire m3 0.3 $spine($net) $y1 $spine($net) $y2
    }
}

# vp on m2 under the spines and the vdd rail to the right edge
set y2vp [lindex $spans(vp) 0]
cf::wire m2 0.3 $spine(vp) $y2vp $xright $y2vp
cf::pin vp m2 [expr {$xright - 1.0}] [expr {$y2vp - 0.15}] $xright [expr {$y2vp + 0.15}]

# supply rails, full height
cf::pin vss m3 [expr {$rail(vss) - 1.0}] $ybottom [expr {$rail(vss) + 1.0}] $ytop ground
cf::pin vdd m3 [expr {$rail(vdd) - 1.0}] $ybottom [expr {$rail(vdd) + 1.0}] $ytop power

puts "pump_p: [format %.2f $xright] x [format %.2f [expr {$ytop - $ybottom}]] um"
cf::finish pump_p
quit -noprompt
