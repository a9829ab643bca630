# ----------------------------------------------------------------------------
# pfd.tcl   PFD layout: latch and buffer rows, mirrored halves
# ----------------------------------------------------------------------------
drc off
source layout/common.tcl
load pfd

# ============================================================================
# Sizes
# ============================================================================
# Width in um of every device, all L = 0.15 and nf = 1. The dn half's twins take the
# up half's width (MSUN1 -> MSDN1, MAUN4 -> MADN4, MRNZ -> MDNZ, MBUIN -> MBDIN, MWUN1 -> MWDN1
# ...). A device listed in several columns is split evenly among them.
set size {
    MRIN    0.84   MRIP    1.68   MRNZ    3      MRNZB   3      MRPZ    1.68   MRPZB   1.68
    MAUN2   0.84   MAUN3   0.84   MAUN4   1.0    MAUN5   0.84   MAUN6   0.84
    MAUPA   0.42   MAUPAB  0.42   MAUPR   0.84
    MSUN1   6      MSUN2   6      MSUN3   6      MSUN4   2.52   MSUN5   5.04   MSUN6   2.52
    MSUN7   2.52   MSUN8   2.52   MSUPQ   2.52   MSUPQB  2.52   MSUPR   6
    MSUPA1  3.78   MSUPA2  3.78
    MBUIN   1.89   MBUIP   3.78   MBUIBN  5.67   MBUIBP  11.34
    MBUIX1N 1.89   MBUIX1P 3.78   MBUIX2N 1.89   MBUIX2P 3.78
    MBUT0N  2.835  MBUT0P  5.67   MBUT1N  2.835  MBUT1P  5.67
    MBUC0N  2.835  MBUC0P  5.67   MBUC1N  4.95   MBUC1P  9.9
    MBUN1   4.5    MBUN2   4.5    MBUP1   4.5    MBUP2   4.5
    MBUN3   2.52   MBUN4   2.52   MBUP3   15     MBUP4   15
    MBUMN   4.5    MBUMP   9      MBUMBN  4.5    MBUMBP  9
    MBUMX1N 2.25   MBUMX1P 4.5    MBUMX2N 2.25   MBUMX2P 4.5
    MBUOBN  4.0    MBUOBP  8.0    MBUOON  4.0    MBUOOP  8.0
    MBUX1N  1.5    MBUX1P  3.0    MBUX2N  1.5    MBUX2P  3.0
    MWUN1   0.42   MWUP1   0.84   MWUN2   0.84   MWUP2   1.68
    MRN1    1.26   MRN2    1.26   MRP1    5.04   MRP2    5.04   MRP3    5.04   MRP4    5.04
    MI1N    6      MI1P    6      MI2N    3.78   MI2P    7.56   MCLN    0.42   MCLP    18
    MRS     36     MRB     0.65
    MDIN    5.04   MDIP    5.04
    MRAN    5.04   MRAP    5.04   MRBN    0.84   MRBP    1.68
}
set li_strip  2.6     ;# up to this width, source and drain strips are li with one contact

# ============================================================================
# Floor plan
# ============================================================================
# Two strips, each an nfet row, a channel and a pfet row: the latch strip (A) faces the
# divider, the buffer strip (B) faces the pumps. The up half is drawn at x < 0 and the dn half
# is its mirror image. A column holds an nfet, a pfet or both, 1.2 um apart, and brings each
# terminal into the channel on its own lane: the gate at the column's centre and the drain and
# a source off the rails 0.38 um to either side, all on m1. Channel tracks are m2; m3 climbs
# between the strips and to the pins.
set pitch    1.2
set lane     0.38
set tpitch   0.5
set x0(A)    [expr {4.5 * $pitch}]     ;# first column of each half, past the middle's four
set x0(B)    [expr {4.5 * $pitch}]

# Each column: nfet, then pfet (or "-"), as name(up) name(dn) drain gate source. Up half, from
# the middle outward.
set latch {
    MSUN1  MSDN1  uib    rstb   su_x3    MSUPR  MSDPR  uib    rstb   vdd
    MAUN4  MADN4  armu   rst    vss      MAUPR  MADPR  armub  rstb   vdd
    MSUN5  MSDN5  ui     rst    vss      -
    MSUN6  MSDN6  ui     uib    su_x5    MSUPQ  MSDPQ  ui     uib    vdd
    MSUN4  MSDN4  su_x3  ui     vss      MSUPQB MSDPQB uib    ui     vdd
    MSUN2  MSDN2  su_x3  rp     su_x4    -
    MSUN3  MSDN3  su_x4  armu   vss      -
    MSUN8  MSDN8  su_x5  armub  vss      MSUPA2 MSDPA2 ui     armub  su_y1
    MSUN7  MSDN7  su_x5  rn     vss      MSUPA1 MSDPA1 su_y1  rn     vdd
    MAUN3  MADN3  armub  armu   vss      MAUPAB MADPAB armub  armu   vdd
    MAUN6  MADN6  au_x2  armub  vss      MAUPA  MADPA  armu   armub  vdd
    MAUN5  MADN5  armu   rp     au_x2    -
    MAUN2  MADN2  armub  rn     vss      -
    MRNZB  MDNZB  rn     ref_i  vss      MRPZ   MDPZ   rp     rn     vdd
    MRNZ   MDNZ   rp     xr_ab  vss      MRPZB  MDPZB  rn     rp     vdd
    MRIN   MDIVIN xr_ab  ref_i  vss      MRIP   MDIVIP xr_ab  ref_i  vdd
    MRBN   MDBN   ref_i  ref_ab vss      MRBP   MDBP   ref_i  ref_ab vdd
    MRAN   MDAN   ref_ab ref    vss      MRAP   MDAP   ref_ab ref    vdd
}
set buffer {
    MBUIN   MBDIN   bu_i   uib    vss    MBUIP   MBDIP   bu_i   uib    vdd
    MBUIX1N MBDIX1N bu_i   bu_ib  vss    MBUIX1P MBDIX1P bu_i   bu_ib  vdd
    MBUIX2N MBDIX2N bu_ib  bu_i   vss    MBUIX2P MBDIX2P bu_ib  bu_i   vdd
    MBUIBN  MBDIBN  bu_ib  ui     vss    MBUIBP  MBDIBP  bu_ib  ui     vdd
    MBUT0N  MBDT0N  bu_t0  bu_i   vss    MBUT0P  MBDT0P  bu_t0  bu_i   vdd
    MBUC0N  MBDC0N  bu_c0  bu_ib  vss    MBUC0P  MBDC0P  bu_c0  bu_ib  vdd
    MBUT1N  MBDT1N  bu_t1  bu_t0  vss    MBUT1P  MBDT1P  bu_t1  bu_t0  vdd
    MBUC1N  MBDC1N  bu_c1  bu_c0  vss    MBUC1P  MBDC1P  bu_c1  bu_c0  vdd
    MBUN1   MBDN1   bu_na  bu_i   bu_s1  MBUP1   MBDP1   bu_na  bu_i   vdd
    MBUN2   MBDN2   bu_s1  bu_t1  vss    MBUP2   MBDP2   bu_na  bu_t1  vdd
    MBUN3   MBDN3   bu_no  bu_ib  vss    MBUP3   MBDP3   bu_s2  bu_ib  vdd
    MBUN4   MBDN4   bu_no  bu_c1  vss    MBUP4   MBDP4   bu_no  bu_c1  bu_s2
    MBUMN   MBDMN   bu_m   bu_na  vss    MBUMP   MBDMP   bu_m   bu_na  vdd
    MBUMBN  MBDMBN  bu_mb  bu_no  vss    MBUMBP  MBDMBP  bu_mb  bu_no  vdd
    MBUMX1N MBDMX1N bu_m   bu_mb  vss    MBUMX1P MBDMX1P bu_m   bu_mb  vdd
    MBUMX2N MBDMX2N bu_mb  bu_m   vss    MBUMX2P MBDMX2P bu_mb  bu_m   vdd
    MBUOBN  MBDOBN  upb    bu_m   vss    MBUOBP  MBDOBP  upb    bu_m   vdd
    MBUOON  MBDOON  up     bu_mb  vss    MBUOOP  MBDOOP  up     bu_mb  vdd
    MBUX1N  MBDX1N  upb    up     vss    MBUX1P  MBDX1P  upb    up     vdd
    MBUX2N  MBDX2N  up     upb    vss    MBUX2P  MBDX2P  up     upb    vdd
    MWUN1   MWDN1   wu_x   up     vss    MWUP1   MWDP1   wu_x   up     vdd
    MWUN2   MWDN2   wu_o   wu_x   vss    MWUP2   MWDP2   wu_o   wu_x   vdd
}
# Middle: reset NOR, reset inverters, clear, divb dummy. uib's and dib's gates are mirror pairs
# (MRP4/MRP2 on r1, MRP1/MRP3 on rs, MRN1/MRN2). MCLP, the widest, and the reset mirror (MRS, MRB)
# stand in the buffer strip's empty middle so that the latch strip's pfet row stays low.
# Each column: strip, side (-1 up, +1 dn), slot from the middle, nfet, pfet as name drain gate
# source.
set middle {
    A -1 0  MRN1 r1     uib   vss    MRP4 r1     uib   rx2
    A -1 1  MI1N rstb   r1    vss    MI1P rstb   r1    rc1
    A -1 2  MCLN rstb   clr   vss    MRP1 rx1    uib   rs
    A -1 3  MDIN dd_out divb  vss    MDIP dd_out divb  vdd
    A  1 0  MRN2 r1     dib   vss    MRP2 r1     dib   rx1
    A  1 1  MI2N rst    rstb  vss    MI2P rst    rstb  vdd
    A  1 2  -                        MRP3 rx2    dib   rs
    A  1 3  -                        MI2P rst    rstb  vdd
    B -1 0  -                        MCLP rc1    clr   vdd
    B  1 0  -                        MCLP rc1    clr   vdd
    B -1 1  -                        MRS  rs     ib    vdd
    B -1 2  -                        MRS  rs     ib    vdd
    B  1 1  -                        MRS  rs     ib    vdd
    B  1 2  -                        MRS  rs     ib    vdd
    B  1 3  -                        MRB  ib     ib    vdd
}
set twin {
    ref div  ref_ab div_ab  ref_i div_i  xr_ab xd_ab  rp dp  rn dm  armu armd  armub armdb  au_x2 ad_x2  ui di  uib dib
    su_x3 sd_x3  su_x4 sd_x4  su_x5 sd_x5  su_y1 sd_y1
    bu_i bd_i  bu_ib bd_ib  bu_t0 bd_t0  bu_t1 bd_t1  bu_c0 bd_c0  bu_c1 bd_c1  bu_na bd_na
    bu_s1 bd_s1  bu_no bd_no  bu_s2 bd_s2  bu_m bd_m  bu_mb bd_mb  wu_x wd_x  wu_o dns
    up dn  upb dnb
}

# Channel tracks, bottom to top; an up-half net brings its dn twin onto the same track.
set tracks(A) {
    xr_ab armu clr rc1 dd_out ref_ab
    ref_i au_x2 su_x3 r1
    rp rst ref
    rn su_x4 divb
    armub rx1
    su_x5 rstb
    su_y1 ui rx2
    uib
    rs
}
set tracks(B) {
    wu_o upb bu_no bu_t1 ui uib clr
    wu_x bu_m bu_s1 bu_c0 rc1
    up bu_ib
    bu_mb bu_na bu_t0
    bu_c1
    bu_s2 bu_i
    rs
    ib
}

# ============================================================================
# Geometry
# ============================================================================
# Kit cells with topc (nfet) or botc (pfet) and no guard ring, read from their .mag: strips at
# +-0.22 um, nfet diffusion from -W/2 - 0.155 to W/2 - 0.155 with the gate contact 0.275 above
# it and poly ending 0.44 above it; pfet diffusion from -W/2 + 0.18 to W/2 + 0.18 with the gate
# contact 0.32 below it and poly ending 0.485 below it.
proc every_column {} {
    set cols {}
    foreach line [split [string trim $::latch] \n] { lappend cols [list A {*}[split_column $line]] }
    foreach line [split [string trim $::buffer] \n] { lappend cols [list B {*}[split_column $line]] }
    foreach line [split [string trim $::middle] \n] {
        lappend cols [list [lindex $line 0] {*}[split_middle $line]]
    }
    return $cols
}
proc split_middle {line} {
    set rest [lrange $line 3 end]
    set n [expr {[lindex $rest 0] eq "-" ? {} : [lrange $rest 0 3]}]
    set p [lrange $rest [expr {$n eq {} ? 1 : 4}] end]
    return [list $n $p]
}
proc split_column {line} {
    set n [expr {[lindex $line 0] eq "-" ? {} : [lrange $line 0 4]}]
    set p [lrange $line [expr {$n eq {} ? 1 : 5}] end]
    if {$p eq "-"} { set p {} }
    return [list $n $p]
}
set parts [dict create]
foreach c [every_column] {
    foreach dev [lrange $c 1 2] {
        if {$dev ne {}} { dict incr parts [lindex $dev 0] }
    }
}
foreach strip {A B} { set wmax($strip,n) 0; set wmax($strip,p) 0 }
foreach c [every_column] {
    lassign $c strip n p
    foreach type {n p} dev [list $n $p] {
        if {$dev eq {}} continue
        set name [lindex $dev 0]
        set w [expr {[dict get $size $name] / [dict get $parts $name]}]
        set wmax($strip,$type) [expr {max($wmax($strip,$type), $w)}]
    }
}

# y of each strip: vss tap, channel bottom and top, vdd tap
proc strip_y {strip y_vss} {
    set ntr [llength [split [string trim $::tracks($strip)] \n]]
    set ::y($strip,vss) $y_vss
    set ::y($strip,c0)  [expr {$y_vss + 0.65 + $::wmax($strip,n) + 0.44}]
    set ::y($strip,c1)  [expr {$::y($strip,c0) + 0.7 + ($ntr - 1) * $::tpitch}]
    set ::y($strip,vdd) [expr {$::y($strip,c1) + 0.485 + $::wmax($strip,p) + 0.65}]
    set k 0
    foreach line [split [string trim $::tracks($strip)] \n] {
        foreach net $line {
            set yt [expr {$::y($strip,c0) + 0.35 + $k * $::tpitch}]
            dict set ::track $strip $net $yt
            if {[dict exists $::twin $net]} { dict set ::track $strip [dict get $::twin $net] $yt }
        }
        incr k
    }
}
set track [dict create A {} B {}]
strip_y A 0.0
strip_y B [expr {$y(A,vdd) + 1.3}]

proc track_y {strip net} {
    if {![dict exists $::track $strip $net]} { error "pfd: no track for $net in strip $strip" }
    return [dict get $::track $strip $net]
}

# ============================================================================
# Devices
# ============================================================================
set lanes [dict create]
set points [dict create]     ;# strip/net -> {x via1|via2} on its track
set risers {}
set span [dict create A {} B {}]

# a terminal on lane (x) from y_dev to its track, with a via to the track's m2
proc lane {strip net x y_dev w} {
    set yt [track_y $strip $net]
    dict lappend ::lanes [format %.3f $x] [list [expr {min($y_dev, $yt)}] [expr {max($y_dev, $yt)}] $net $w]
    dict lappend ::points $strip/$net [list $x via1]
}

# one column at x; s mirrors its lanes (-1 for the up half)
proc column {strip x s n p} {
    set yn [expr {$::y($strip,c0) - 0.44}]
    set yp [expr {$::y($strip,c1) + 0.485}]
    set pd 1
    if {$n ne {} && $p ne {} && [lindex $n 1] ne [lindex $p 1]} { set pd -1 }
    foreach type {n p} dev [list $n $p] side [list 1 $pd] {
        if {$dev eq {}} continue
        lassign $dev inst d g src
        set key [expr {[dict exists $::name_map $inst] ? [dict get $::name_map $inst] : $inst}]
        set w [expr {[dict get $::size $key] / [dict get $::parts $key]}]
        if {[dict incr ::drawn $inst] > 1} { append inst _[dict get $::drawn $inst] }
        set li [expr {$w <= $::li_strip}]
        set via [expr {$li ? 0 : 100}]
        if {$type eq "n"} {
            set yo [expr {$yn - $w / 2.0 + 0.155}]
            cf::device sky130_fd_pr__nfet_01v8 $inst $x $yo w $w l 0.15 nf 1 m 1 guard 0 \
                full_metal 1 topc 1 botc 0 viasrc $via viadrn $via
            set y_in  [expr {$yn - 0.35}]
            set y_end $yn
            set y_mcon [list [expr {$yn - 0.2}] [expr {$yn - $w + 0.2}]]
            set y_out [expr {$yn - $w + 0.1}]
            set yg    [expr {$yn + 0.275}]
            set rail vss
        } else {
            set yo [expr {$yp + $w / 2.0 - 0.18}]
            cf::device sky130_fd_pr__pfet_01v8 $inst $x $yo w $w l 0.15 nf 1 m 1 guard 0 \
                full_metal 1 topc 0 botc 1 viasrc $via viadrn $via
            set y_in  [expr {$yp + 0.35}]
            set y_end $yp
            set y_mcon [list [expr {$yp + 0.2}] [expr {$yp + $w - 0.2}]]
            set y_out [expr {$yp + $w - 0.1}]
            set yg    [expr {$yp - 0.32}]
            set rail vdd
        }
        lane $strip $g $x $yg 0.14
        foreach net [list $d $src] k [list $side [expr {-$side}]] {
            set xs [expr {$x + $s * $k * 0.22}]
            if {$li} {
                set ym [lindex $y_mcon [expr {$net eq $rail}]]
                box [cf::um [expr {$xs - 0.085}]] [cf::um [expr {$ym - 0.085}]] \
                    [cf::um [expr {$xs + 0.085}]] [cf::um [expr {$ym + 0.085}]]
                paint viali
                cf::rect m1 [expr {$xs - 0.115}] [expr {$ym - 0.15}] [expr {$xs + 0.115}] [expr {$ym + 0.15}]
            }
            if {$net eq $rail} {
                lappend ::rail_straps [list $strip $rail $xs $y_out]
            } else {
                set xl [expr {$x + $s * $k * $::lane}]
                cf::rect m1 [expr {min($xs - 0.115, $xl - 0.08)}] [expr {min($y_in, $y_end)}] \
                    [expr {max($xs + 0.115, $xl + 0.08)}] [expr {max($y_in, $y_end)}]
                lane $strip $net $xl $y_in 0.16
            }
        }
        dict lappend ::span $strip [list $type $x]
    }
}

set name_map {}
set drawn [dict create]
set rail_straps {}
proc half {strip table s} {
    set x [expr {$s * $::x0($strip)}]
    foreach line [split [string trim $table] \n] {
        lassign [split_column $line] n p
        set devs {}
        foreach dev [list $n $p] {
            if {$dev eq {}} { lappend devs {}; continue }
            lassign $dev up dn d g src
            set nets {}
            foreach net [list $d $g $src] {
                if {$s > 0 && [dict exists $::twin $net]} { set net [dict get $::twin $net] }
                lappend nets $net
            }
            if {$s > 0} {
                lappend ::name_map $dn $up
                lappend devs [list $dn {*}$nets]
            } else {
                lappend devs [list $up {*}$nets]
            }
        }
        column $strip $x $s {*}$devs
        set x [expr {$x + $s * $::pitch}]
    }
    return [expr {abs($x)}]
}

# ============================================================================
# Placement
# ============================================================================
set x_latch [half A $latch -1]
half A $latch 1
set x_buffer [half B $buffer -1]
half B $buffer 1
proc middle_x {side slot} { return [expr {$side * (0.5 + $slot) * $::pitch}] }
foreach line [split [string trim $middle] \n] {
    lassign $line strip side slot
    column $strip [middle_x $side $slot] $side {*}[split_middle $line]
}
set x_edge [expr {max($x_latch, $x_buffer) + 0.6}]

set y_bottom [expr {$y(A,vss) - 1.0}]
set y_top    [expr {$y(B,vdd) + 0.4}]

# ============================================================================
# Risers and pins
# ============================================================================
# ui and uib climb from the latch strip to the buffer at the buffer's input columns; inputs
# drop to the lower edge under their gates, outputs rise to the upper edge over their drivers'
# drains, so both halves carry the same wire to their pins.
proc slot {table name} {
    set k 0
    foreach line [split [string trim $table] \n] {
        if {[lsearch -exact $line $name] >= 0} { return $k }
        incr k
    }
    error "pfd: no column holds $name"
}
foreach s {-1 1} {
    foreach {net dev} {uib MBUIN ui MBUIBN} {
        if {$s > 0} { set net [dict get $twin $net] }
        set x [expr {$s * ($x0(B) + [slot $buffer $dev] * $pitch)}]
        lappend risers [list A $net $x [track_y B $net] strip]
        dict lappend points B/$net [list $x via2]
    }
    set pin [expr {$s < 0 ? "ref" : "div"}]
    set x [expr {$s * ($x0(A) + [slot $latch MRAN] * $pitch)}]
    lappend risers [list A $pin $x $y_bottom pin]
    foreach {up dn dev} {up dn MBUOON upb dnb MBUOBN wu_o dns MWUN2} {
        if {$s < 0 && $up eq "wu_o"} continue
        set net [expr {$s < 0 ? $up : $dn}]
        set x [expr {$s * ($x0(B) + [slot $buffer $dev] * $pitch + $lane)}]
        lappend risers [list B $net $x $y_top pin]
    }
}
# clr drops from MCLN's gate and climbs to MCLP's, rc1 climbs from MI1P to MCLP
set x [middle_x -1 2]
lappend risers [list A clr $x $y_bottom pin] [list A clr $x [track_y B clr] strip]
dict lappend points B/clr [list $x via2]
set x [middle_x -1 0]
lappend risers [list A rc1 $x [track_y B rc1] strip]
dict lappend points B/rc1 [list $x via2]
lappend risers [list A divb [middle_x -1 3] $y_bottom pin]
# rs climbs from the NOR's stack heads to MRS, ib drops from the mirror to the lower edge
set x [middle_x 1 0]
lappend risers [list A rs $x [track_y B rs] strip]
dict lappend points B/rs [list $x via2]
lappend risers [list B ib [middle_x 1 1] $y_bottom pin]

foreach r $risers {
    lassign $r strip net x y_end kind
    set yt [track_y $strip $net]
    dict lappend points $strip/$net [list $x via2]
    cf::wire m3 0.3 $x $yt $x $y_end
    if {$kind eq "strip"} {
        cf::via m2 m3 $x $y_end
    } elseif {$kind eq "pin"} {
        set y1 [expr {$y_end < $yt ? $y_end : $y_end - 1.0}]
        cf::pin $net m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y1 + 1.0}]
    }
}

# ============================================================================
# Channel
# ============================================================================
# Lanes first: two nets on one lane must meet no nearer than a track pitch.
dict for {x list} $lanes {
    set list [lsort -real -index 0 $list]
    foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
        if {[lindex $a 2] ne [lindex $b 2] && [lindex $b 0] - [lindex $a 1] < $tpitch - 0.01} {
            error "pfd: lane at x = $x: [lindex $a 2] and [lindex $b 2] overlap"
        }
    }
    foreach l $list {
        lassign $l ya yb net w
        cf::rect m1 [expr {$x - $w / 2}] $ya [expr {$x + $w / 2}] $yb
    }
}

# tracks: one m2 segment per net and track; segments sharing a track keep 0.6 um between pads
foreach strip {A B} {
    set segs {}
    dict for {key pts} $points {
        lassign [split $key /] on net
        if {$on ne $strip} continue
        set yt [track_y $strip $net]
        set xs [lsort -real [lmap pt $pts {lindex $pt 0}]]
        lappend segs [list $yt [lindex $xs 0] [lindex $xs end] $net]
        if {[llength $xs] > 1} { cf::wire m2 0.14 [lindex $xs 0] $yt [lindex $xs end] $yt }
        foreach pt $pts {
            lassign $pt x kind
            if {$kind eq "via1"} {
                cf::rect m1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.16}]
                box [cf::um [expr {$x - 0.13}]] [cf::um [expr {$yt - 0.13}]] [cf::um [expr {$x + 0.13}]] [cf::um [expr {$yt + 0.13}]]
                paint via1
                cf::rect m2 [expr {$x - 0.16}] [expr {$yt - 0.13}] [expr {$x + 0.16}] [expr {$yt + 0.13}]
            } else {
                cf::via m2 m3 $x $yt
            }
        }

        # pads of one net closer than 0.6 um: bridged, so no notch is left between them
        set pts [lsort -real -index 0 $pts]
        foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
            lassign $a xa ka
            lassign $b xb kb
            if {$xb - $xa >= 0.6 || $xb == $xa} continue
            cf::rect m2 $xa [expr {$yt - 0.13}] $xb [expr {$yt + 0.13}]
            if {$ka eq "via1" && $kb eq "via1"} {
                cf::rect m1 $xa [expr {$yt - 0.16}] $xb [expr {$yt + 0.16}]
            }
        }
    }
    set segs [lsort -real -index 1 [lsort -real -index 0 $segs]]
    foreach a $segs {
        foreach b $segs {
            if {$a eq $b || [lindex $a 0] != [lindex $b 0] || [lindex $a 3] eq [lindex $b 3]} continue
            if {[lindex $b 1] >= [lindex $a 1] && [lindex $b 1] - [lindex $a 2] < 0.6} {
                error "pfd: strip $strip track [lindex $a 0]: [lindex $a 3] and [lindex $b 3] meet"
            }
        }
    }
}

# ============================================================================
# Rails, taps, wells
# ============================================================================
# A tap strip runs under each rail; one n-well covers each pfet row and its tap strip. The
# rails of the two strips are strapped on m3 beyond the last columns.
proc tap {y x1 x2 contact diff {mcon 1}} {
    box [cf::um $x1] [cf::um [expr {$y - 0.085}]] [cf::um $x2] [cf::um [expr {$y + 0.085}]]
    paint $contact
    box [cf::um [expr {$x1 - 0.08}]] [cf::um [expr {$y - 0.085}]] [cf::um [expr {$x2 + 0.08}]] [cf::um [expr {$y + 0.085}]]
    paint locali
    box [cf::um [expr {$x1 - 0.12}]] [cf::um [expr {$y - 0.085}]] [cf::um [expr {$x2 + 0.12}]] [cf::um [expr {$y + 0.085}]]
    paint $diff
    if {!$mcon} return
    box [cf::um [expr {$x1 + 0.1}]] [cf::um [expr {$y - 0.085}]] [cf::um [expr {$x2 - 0.1}]] [cf::um [expr {$y + 0.085}]]
    paint viali
}
set x_rail [expr {$x_edge + 1.6}]
foreach strip {A B} {
    set xs [lsort -real [lmap c [dict get $span $strip] {lindex $c 1}]]
    set xa [expr {[lindex $xs 0] - 0.6}]
    set xb [expr {[lindex $xs end] + 0.6}]
    tap $y($strip,vss) $xa $xb psc psd
    tap $y($strip,vdd) $xa $xb nsc nsd

    # a second n-tap under the pfets' gates, li only since the lanes cross it, so that no pfet
    # lies 15 um from a tap (LU.3); its ends climb to the rail beyond the row on m1
    set yt [expr {$y($strip,c1) - 0.36}]
    tap $yt $xa $xb nsc nsd 0
    foreach x [list [expr {$xa - 0.5}] [expr {$xb + 0.5}]] {
        cf::rect li [expr {min($x, $xa) - 0.1}] [expr {$yt - 0.085}] [expr {max($x, $xb) + 0.1}] [expr {$yt + 0.085}]
        cf::via li m1 $x $yt
        cf::wire m1 0.34 $x $yt $x $y($strip,vdd)
    }
    box [cf::um [expr {$xa - 0.3}]] [cf::um [expr {$yt - 0.3}]] \
        [cf::um [expr {$xb + 0.3}]] [cf::um [expr {$y($strip,vdd) + 0.45}]]
    paint nwell
    foreach rail {vss vdd} {
        cf::rect m1 [expr {-$x_rail}] [expr {$y($strip,$rail) - 0.4}] $x_rail [expr {$y($strip,$rail) + 0.4}]
    }
}
foreach strap $rail_straps {
    lassign $strap strip rail x y_from
    cf::rect m1 [expr {$x - 0.115}] [expr {min($y_from, $y($strip,$rail))}] \
        [expr {$x + 0.115}] [expr {max($y_from, $y($strip,$rail))}]
}
foreach s {-1 1} {
    foreach {rail dx a b} [list vss 0.4 A B vdd 1.2 A B] {
        set x [expr {$s * ($x_edge + $dx)}]
        cf::via m1 m3 $x $y($a,$rail)
        cf::via m1 m3 $x $y($b,$rail)
        cf::wire m3 0.3 $x $y($a,$rail) $x $y($b,$rail)
    }
}
cf::pin vss m1 [expr {-$x_rail}] [expr {$y(A,vss) - 0.4}] $x_rail [expr {$y(A,vss) + 0.4}] ground
cf::pin vdd m1 [expr {-$x_rail}] [expr {$y(B,vdd) - 0.4}] $x_rail [expr {$y(B,vdd) + 0.4}] power

cf::finish pfd
quit -noprompt
