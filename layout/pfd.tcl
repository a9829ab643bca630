# ----------------------------------------------------------------------------
# pfd.tcl   PFD layout: mirrored up and dn halves, reset between
# ----------------------------------------------------------------------------
drc off
source layout/common.tcl
load pfd

# ============================================================================
# Floor plan
# ============================================================================
# nfets in the lower row, pfets in the upper row, one routing channel between them. Every device
# keeps its own guard ring, so each sits in its own slot and no well or tap is shared by hand.
# The ref half is drawn at x < 0 and the div half is its mirror image at x > 0; the reset, clear
# and divb dummy sit in the middle.
set slot     3.0     ;# device pitch: source and drain columns 1.1 um out from the gate
set pitch    2.2     ;# device pitch with the source on the rail: guard rings 0.45 um apart
set col      1.1
set ring_gap 0.5     ;# guard ring centre line to the channel side of its row
set tpitch   0.8     ;# m3 tracks: 0.3 wide, 0.5 via pads
set t0       1.0     ;# lowest track above the nfet rings
set rail_w   1.5

# tracks, bottom to top, planned from the nets' spans: nets that do not meet share a track, a net
# with more pfet than nfet terminals sits higher, and no complementary pair runs side by side.
# The inputs hold the lowest track, so their pin columns cross no device column.
set tracks {
    {bu_s1 ref au_x2 su_x5 clr divb sd_x5 ad_x2 div bd_s1}
    {armu su_x3 sd_x3 armd}
    {xr_ab rst xd_ab}
    {bu_mb bu_c1 bu_i rp r2 dp bd_i bd_c1 bd_mb}
    {up bu_no bu_c0 bu_t1 bu_t0 ui r1 di bd_t0 bd_t1 bd_c0 bd_no dn}
    {wu_x bu_m bu_ib rstb bd_ib bd_m wd_x}
    {upb bu_na uib dib bd_na dnb}
    {wu_o rn dd_out dm dns}
    {armub rx2 armdb}
    {su_x4 rc1 sd_x4}
    {bu_s2 su_y1 rx1 sd_y1 bd_s2}
}
set track_y [dict create]
set k 0
foreach group $tracks {
    foreach net $group { dict set track_y $net [expr {$t0 + $k * $tpitch}] }
    incr k
}
set y_ntop   [expr {-$ring_gap}]
set y_pbot   [expr {$t0 + ($k - 1) * $tpitch + 1.0}]

# columns: net layer x y (m2 up from an nfet, m4 down from a pfet or to a pin)
set columns {}
set n_bottoms {}
set p_tops {}
set p_span {}
set rail_straps {}

# cf::device takes the fixed box of the last child listed, which is another cell once the
# generator reuses a cell of the same size, so every device is re-centred on its own box
proc centre {inst x y} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move [cf::um [expr {$x - ($x1 + $x2) * 0.0025}]] [cf::um [expr {$y - ($y1 + $y2) * 0.0025}]]
    select clear
}

proc column {net layer x y} {
    lappend ::columns [list $net $layer $x $y]
}

# ============================================================================
# Devices
# ============================================================================
# One MOSFET in its slot. s = +1 puts the drain column on the right, -1 on the left (mirror).
# A source on a rail goes straight to its rail on m1; any other source gets a column.
# The kit's nf = 1 cell with one gate contact (read from its .mag): guard ring centre line W/2 +
# 0.63 um (nfet) or W/2 + 0.655 um (pfet) from the device's centre, gate contact 0.51 um inside
# the ring, strips ending 0.785 um (nfet) or 0.835 um (pfet) inside it on the gate side and
# 0.475 um on the other.
proc fet {type inst w x s d g src} {
    if {$type eq "n"} {
        cf::device sky130_fd_pr__nfet_01v8 $inst $x 0 w $w l 0.15 nf 1 m 1 \
            guard 1 full_metal 1 topc 1 botc 0
        set hy [expr {$w / 2.0 + 0.63}]
        set yc [expr {$::y_ntop - $hy}]
        set rail vss
        set dir -1
        set ys [expr {$yc + $hy - 0.915}]
    } else {
        cf::device sky130_fd_pr__pfet_01v8 $inst $x 0 w $w l 0.15 nf 1 m 1 \
            guard 1 full_metal 1 topc 0 botc 1
        set hy [expr {$w / 2.0 + 0.655}]
        set yc [expr {$::y_pbot + $hy}]
        set rail vdd
        set dir 1
        set ys [expr {$yc - $hy + 0.965}]
    }
    centre $inst $x $yc

    # gate: contact on the channel side of the ring
    set yg [expr {$yc - $dir * ($hy - 0.45)}]
    terminal $type $g $x $yg

    # drain and source strips at +-0.22 um, jogged on m1 across the ring to their columns at the
    # strips' channel end (ys), just clear of the gate contact
    foreach {net side} [list $d 1 $src -1] {
        set xs [expr {$x + $s * $side * 0.22}]
        if {$net eq $rail} {
            set yr [expr {$yc + $dir * ($hy - 0.475)}]
            lappend ::rail_straps [list $rail $xs $yr 0.23]
            continue
        }
        set xc [expr {$x + $s * $side * $::col}]
        cf::rect m1 [expr {min($xs, $xc)}] [expr {$ys - 0.13}] [expr {max($xs, $xc)}] [expr {$ys + 0.13}]
        terminal $type $net $xc $ys
    }

    # guard ring to its rail from the drain-side corner
    set xr [expr {$x + $s * 0.79}]
    set yr [expr {$yc + $dir * $hy}]
    cf::via li m1 $xr $yr
    lappend ::rail_straps [list $rail $xr $yr 0.34]

    if {$type eq "n"} {
        lappend ::n_bottoms [expr {$yc - $hy}]
    } else {
        lappend ::p_tops [expr {$yc + $hy}]
        lappend ::p_span $x
    }
}

# a device terminal on m1 at (x,y): up to m2 in the nfet row, up to m4 in the pfet row
proc terminal {type net x y} {
    if {$type eq "n"} {
        cf::via m1 m2 $x $y
        column $net m2 $x $y
    } else {
        cf::via m1 m4 $x $y
        column $net m4 $x $y
    }
}

# RD, the reset's high-poly resistor, turned to lie along the nfet row
proc resistor {inst x r1 r2} {
    cf::device sky130_fd_pr__res_high_po_0p35 $inst 0 0 w 0.35 l 9 guard 1 full_metal 1
    select cell $inst
    clockwise 90
    lassign [box values] x1 y1 x2 y2
    set hy [expr {($y2 - $y1) * 0.0025}]
    set yc [expr {$::y_ntop - 0.74}]
    move [cf::um [expr {$x - ($x1 + $x2) * 0.0025}]] [cf::um [expr {$yc - ($y1 + $y2) * 0.0025}]]
    select clear
    foreach {net dx} [list $r1 -5.5 $r2 5.5] {
        terminal n $net [expr {$x + $dx}] $yc
    }
    set yr [expr {$yc - 0.74}]
    cf::via li m1 $x $yr
    lappend ::rail_straps [list vss $x $yr 0.34]
    lappend ::n_bottoms [expr {$yc - $hy}]
}

# ============================================================================
# Half: ref side as drawn names and nets, mirrored for the div side
# ============================================================================
# Slots count outward from the middle: state latch next to the reset, then the arm latch, the
# input gate, the output buffer, and the output drivers at the outer end beside their pins. An
# nfet and a pfet that share a gate or a drain share a slot, so that net goes straight across
# the channel.
# Each slot: nfet, then pfet (or "-"), as name(ref side) name(div side) W drain gate source
set half {
    MSUN1   MSDN1   2.0   uib    rstb   su_x3     MSUPR   MSDPR   2.0   uib    rstb   vdd
    MSUN6   MSDN6   0.84  ui     uib    su_x5     MSUPQ   MSDPQ   0.84  ui     uib    vdd
    MSUN4   MSDN4   0.84  su_x3  ui     vss       MSUPQB  MSDPQB  0.84  uib    ui     vdd
    MSUN5   MSDN5   1.68  ui     rst    vss       MSUPA2  MSDPA2  1.26  ui     armub  su_y1
    MSUN2   MSDN2   2.0   su_x3  rp     su_x4     MSUPA1  MSDPA1  1.26  su_y1  rn     vdd
    MSUN3   MSDN3   2.0   su_x4  armu   vss       -
    MSUN7   MSDN7   0.84  su_x5  rn     vss       -
    MSUN8   MSDN8   0.84  su_x5  armub  vss       -
    MAUN3   MADN3   0.84  armub  armu   vss       MAUPAB  MADPAB  0.42  armub  armu   vdd
    MAUN2   MADN2   0.84  armub  rn     vss       MAUPR   MADPR   0.84  armub  rstb   vdd
    MAUN4   MADN4   1.0   armu   rst    vss       MAUPA   MADPA   0.42  armu   armub  vdd
    MAUN5   MADN5   0.84  armu   rp     au_x2     -
    MAUN6   MADN6   0.84  au_x2  armub  vss       -
    MRNZB   MDNZB   1.5   rn     ref    vss       MRPZB   MDPZB   0.84  rn     rp     vdd
    MRNZ    MDNZ    1.5   rp     xr_ab  vss       MRPZ    MDPZ    0.84  rp     rn     vdd
    MRIN    MDIVIN  0.42  xr_ab  ref    vss       MRIP    MDIVIP  0.84  xr_ab  ref    vdd
    MBUIN   MBDIN   1.26  bu_i   uib    vss       MBUIP   MBDIP   2.52  bu_i   uib    vdd
    MBUIBN  MBDIBN  3.78  bu_ib  ui     vss       MBUIBP  MBDIBP  7.56  bu_ib  ui     vdd
    MBUIX1N MBDIX1N 1.26  bu_i   bu_ib  vss       MBUIX1P MBDIX1P 2.52  bu_i   bu_ib  vdd
    MBUIX2N MBDIX2N 1.26  bu_ib  bu_i   vss       MBUIX2P MBDIX2P 2.52  bu_ib  bu_i   vdd
    MBUT0N  MBDT0N  1.89  bu_t0  bu_i   vss       MBUT0P  MBDT0P  3.78  bu_t0  bu_i   vdd
    MBUT1N  MBDT1N  1.89  bu_t1  bu_t0  vss       MBUT1P  MBDT1P  3.78  bu_t1  bu_t0  vdd
    MBUN1   MBDN1   4.5   bu_na  bu_i   bu_s1     MBUP1   MBDP1   4.5   bu_na  bu_i   vdd
    MBUN2   MBDN2   4.5   bu_s1  bu_t1  vss       MBUP2   MBDP2   4.5   bu_na  bu_t1  vdd
    MBUC0N  MBDC0N  1.89  bu_c0  bu_ib  vss       MBUC0P  MBDC0P  3.78  bu_c0  bu_ib  vdd
    MBUC1N  MBDC1N  3.3   bu_c1  bu_c0  vss       MBUC1P  MBDC1P  6.6   bu_c1  bu_c0  vdd
    MBUN3   MBDN3   2.52  bu_no  bu_ib  vss       MBUP3   MBDP3   15    bu_s2  bu_ib  vdd
    MBUN4   MBDN4   2.52  bu_no  bu_c1  vss       MBUP4   MBDP4   15    bu_no  bu_c1  bu_s2
    MBUMN   MBDMN   4.5   bu_m   bu_na  vss       MBUMP   MBDMP   9     bu_m   bu_na  vdd
    MBUMBN  MBDMBN  4.5   bu_mb  bu_no  vss       MBUMBP  MBDMBP  9     bu_mb  bu_no  vdd
    MBUMX1N MBDMX1N 2.25  bu_m   bu_mb  vss       MBUMX1P MBDMX1P 4.5   bu_m   bu_mb  vdd
    MBUMX2N MBDMX2N 2.25  bu_mb  bu_m   vss       MBUMX2P MBDMX2P 4.5   bu_mb  bu_m   vdd
    MBUOBN  MBDOBN  4.0   upb    bu_m   vss       MBUOBP  MBDOBP  8.0   upb    bu_m   vdd
    MBUOON  MBDOON  4.0   up     bu_mb  vss       MBUOOP  MBDOOP  8.0   up     bu_mb  vdd
    MBUX1N  MBDX1N  1.5   upb    up     vss       MBUX1P  MBDX1P  3.0   upb    up     vdd
    MBUX2N  MBDX2N  1.5   up     upb    vss       MBUX2P  MBDX2P  3.0   up     upb    vdd
    MWUN1   MWDN1   0.42  wu_x   up     vss       MWUP1   MWDP1   0.84  wu_x   up     vdd
    MWUN2   MWDN2   0.84  wu_o   wu_x   vss       MWUP2   MWDP2   1.68  wu_o   wu_x   vdd
}
set div_nets {
    ref div  xr_ab xd_ab  rp dp  rn dm  armu armd  armub armdb  au_x2 ad_x2  ui di  uib dib
    su_x3 sd_x3  su_x4 sd_x4  su_x5 sd_x5  su_y1 sd_y1
    bu_i bd_i  bu_ib bd_ib  bu_t0 bd_t0  bu_t1 bd_t1  bu_c0 bd_c0  bu_c1 bd_c1  bu_na bd_na
    bu_s1 bd_s1  bu_no bd_no  bu_s2 bd_s2  bu_m bd_m  bu_mb bd_mb  wu_x wd_x  wu_o dns
    up dn  upb dnb
}

# x0: middle of the first slot; s: -1 draws the ref half leftward, +1 the div half rightward.
# A device whose source has its own column needs the full slot; one with its source on the rail
# closes up to its guard ring (pitch).
proc half {x0 s} {
    set which [expr {$s < 0 ? 0 : 1}]
    set at [expr {$x0 - $::slot}]
    foreach line [split [string trim $::half] \n] {
        set n [lrange $line 0 5]
        set p [expr {[lindex $line 6] eq "-" ? {} : [lrange $line 6 11]}]
        set own 0
        foreach dev [list $n $p] { if {$dev ne {} && [lindex $dev 5] ni {vss vdd}} { set own 1 } }
        set at [expr {$at + ($own ? $::slot : $::pitch)}]
        foreach type {n p} dev [list $n $p] {
            if {$dev eq {}} continue
            lassign $dev ref_name div_name w d g src
            set nets {}
            foreach net [list $d $g $src] {
                if {$s > 0 && [dict exists $::div_nets $net]} { set net [dict get $::div_nets $net] }
                lappend nets $net
            }
            fet $type [lindex [list $ref_name $div_name] $which] $w [expr {$s * $at}] $s {*}$nets
            if {$ref_name eq "MRNZB"} { set x_in [expr {$s * $at}] }
        }
    }

    # ref or div pin under the input gate; outputs past the last slot, up nearest its driver
    set map [expr {$s > 0 ? $::div_nets : {}}]
    set x_out [expr {$at + 2.0}]
    foreach {net dx} {up 0 upb 0.8 wu_o 1.6} {
        if {[dict exists $map $net]} { set net [dict get $map $net] }
        lappend ::out_pins [list $net [expr {$s * ($x_out + $dx)}]]
    }
    lappend ::in_pins [list [expr {$s > 0 ? "div" : "ref"}] $x_in]
    return [expr {$x_out + 1.6 + 1.0}]
}

# ============================================================================
# Middle: reset NOR, RD, reset inverters, clear, divb dummy
# ============================================================================
# uib's and dib's gates are mirror pairs (MRP1/MRP3 on top of the stacks, MRP4/MRP2 below them,
# MRN1/MRN2), so the two state latches see the same reset load and wire.
set out_pins {}
set in_pins {}
set rd_half 7.8     ;# RD turned: 15.6 um along the row with its ring
resistor RD 0 r1 r2
set xn [expr {$rd_half + 0.2 + $slot / 2}]
fet n MI2N  1.26 [expr {-$xn}]              -1 rst    rstb  vss
fet n MI1N  0.84 [expr {-$xn - $slot}]      -1 rstb   r2    vss
fet n MCLN  0.42 [expr {-$xn - 2 * $slot}]  -1 rstb   clr   vss
fet n MDDN  1.5  $xn                         1 vss    divb  vss
fet n MDIN  0.42 [expr {$xn + $slot}]        1 dd_out divb  vss
fet n MRN1  0.42 [expr {-$xn - 3 * $slot}]  -1 r1     uib   vss
fet n MRN2  0.42 [expr {$xn + 3 * $slot}]    1 r1     dib   vss
lappend in_pins [list clr [expr {-$xn - 2 * $slot}]] [list divb $xn]

set xp [expr {$slot / 2}]
fet p MCLP  5.04 [expr {-$xp}]              -1 rc1    clr   vdd
fet p MI1P  1.68 [expr {-$xp - $slot}]      -1 rstb   r2    rc1
fet p MI2P  2.52 [expr {$xp}]                1 rst    rstb  vdd
fet p MDIP  0.84 [expr {$xp + $slot}]        1 dd_out divb  vdd
fet p MRP1  1.68 [expr {-$xp - 2 * $slot}]  -1 rx1    uib   vdd
fet p MRP3  1.68 [expr {$xp + 2 * $slot}]    1 rx2    dib   vdd
fet p MRP4  1.68 [expr {-$xp - 3 * $slot}]  -1 r1     uib   rx2
fet p MRP2  1.68 [expr {$xp + 3 * $slot}]    1 r1     dib   rx1

# halves start clear of the middle's widest row
set x0 [expr {$xn + 4 * $slot}]
set x_edge [half $x0 -1]
half $x0 1

# ============================================================================
# Rails, wells, pins
# ============================================================================
set x_lo [expr {-$x_edge}]
set x_hi $x_edge
set y_vss [expr {[tcl::mathfunc::min {*}$n_bottoms] - 0.6}]
set y_vdd [expr {[tcl::mathfunc::max {*}$p_tops] + 0.6}]
set y_lo  [expr {$y_vss - $rail_w}]
set y_hi  [expr {$y_vdd + $rail_w}]
cf::pin vss m1 $x_lo $y_lo $x_hi $y_vss ground
cf::pin vdd m1 $x_lo $y_vdd $x_hi $y_hi power
foreach strap $rail_straps {
    lassign $strap rail x y w
    set to [expr {$rail eq "vss" ? $y_vss : $y_vdd}]
    cf::rect m1 [expr {$x - $w / 2}] [expr {min($y, $to)}] [expr {$x + $w / 2}] [expr {max($y, $to)}]
}

# one n-well over the whole pfet row, so no two wells sit closer than their spacing
set px [lsort -real $p_span]
box [cf::um [expr {[lindex $px 0] - 1.06}]] [cf::um [expr {$y_pbot - 0.35}]] \
    [cf::um [expr {[lindex $px end] + 1.06}]] [cf::um [expr {[tcl::mathfunc::max {*}$p_tops] + 0.35}]]
paint nwell

foreach pin $in_pins {
    lassign $pin net x
    column $net m4 $x $y_lo
}
foreach pin $out_pins {
    lassign $pin net x
    column $net m4 $x $y_hi
}

# ============================================================================
# Channel
# ============================================================================
foreach c $columns {
    if {![dict exists $track_y [lindex $c 0]]} { error "pfd: no track for [lindex $c 0]" }
}
dict for {net yt} $track_y {
    set xs {}
    foreach c $columns {
        lassign $c n layer x y
        if {$n ne $net} continue
        lappend xs $x
        if {$layer eq "m2"} {
            cf::wire m2 0.2 $x $y $x $yt
            cf::via m2 m3 $x $yt
        } else {
            cf::wire m4 0.3 $x $y $x $yt
            cf::via m3 m4 $x $yt
        }
    }
    if {[llength $xs] < 2} continue
    set xs [lsort -real $xs]
    cf::wire m3 0.3 [lindex $xs 0] $yt [lindex $xs end] $yt

    # an nfet and a pfet column of one net closer than two pads: one pad over both, no notch
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.9} { cf::rect m3 [expr {$a - 0.25}] [expr {$yt - 0.25}] [expr {$b + 0.25}] [expr {$yt + 0.25}] }
    }
}

# pins: inputs on the bottom edge, outputs on the top edge, both on m4
foreach pin $in_pins {
    lassign $pin net x
    cf::pin $net m4 [expr {$x - 0.25}] $y_lo [expr {$x + 0.25}] [expr {$y_lo + 1.0}]
}
foreach pin $out_pins {
    lassign $pin net x
    if {$net eq "wu_o"} continue
    cf::pin $net m4 [expr {$x - 0.25}] [expr {$y_hi - 1.0}] [expr {$x + 0.25}] $y_hi
}

cf::finish pfd
quit -noprompt
