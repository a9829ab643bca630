# ----------------------------------------------------------------------------
# pump_i.tcl   Integral charge pump layout
# ----------------------------------------------------------------------------
drc off
source layout/common.tcl
load pump_i

# ---- grid (um)
set tp      0.70      ;# m2 track pitch in a channel
set tw      0.40      ;# m2 track width, equal to the via pads so that no notch is left
set sw      0.23      ;# m1 stub width, that of the kit's source and drain strips
set rp      1.00      ;# m3 trunk pitch
set rw      0.50      ;# m3 trunk width, equal to the via2 pad
set gap     2.00      ;# between guard rings; wells of different bodies stay 1.47 um apart
set clear   0.80      ;# ring to first track
set x0      8.50      ;# left edge of the rows
set rail    1.50      ;# supply rail width

# ---- nets on trunks
# up, upb, dn and dnb come in on the left, next to the PFD, where the switches sit; the switch nodes
# and vi have their trunks there too, to keep their wiring short, and vi leaves on the right, next to
# the filter. vi's trunk runs between the PFD's and the switch nodes' so that it, held by the filter,
# takes the PFD trunks' coupling: next to dnb's, sp picked up 0.8 fF from it.
set left  {up upb dn dnb vi sp sn}
set right {vss vdd ib en enb gn gp vbn vbnc vbp vbpc n s bt b1 ct c1 vx}
set pins_left  {up upb dn dnb}
set pins_right {ib en vbn vbnc vbp vbpc vi}

# ---- devices
# device centred at x,y; returns its generated cell's fixed box in um
proc place {type inst x y params} {
    set cell [cf::device $type $inst $x $y {*}$params]
    return [lmap v [cellname list property $cell FIXED_BBOX] {expr {$v * 0.005}}]
}

# A row is a list of fets: instance, type, w, l, nets of the source/drain strips left to right, nets
# of the gates left to right, body, and optionally the space to the fet before (0: rings shared).
# Every fet has the generator's guard ring, which ties its well or the substrate beside it. Fingers
# have one gate contact each, at the top; a run of fingers on one gate net is joined by an m1 bar.
# Strips and the body drop to the channel below, gates rise to the channel above.
set tracks {}
proc track {net y x} {
    if {[dict exists $::tracks $net $y]} {
        lassign [dict get $::tracks $net $y] a b
        dict set ::tracks $net $y [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set ::tracks $net $y [list $x $x]
    }
}

proc row_nets {row} {
    set below {}
    set above {}
    foreach f $row {
        lassign $f inst type w l strips gates body
        foreach n [concat $strips [list $body]] { if {$n ni $below} { lappend below $n } }
        foreach n $gates { if {$n ni $above} { lappend above $n } }
    }
    return [list [lsort $below] [lsort $above]]
}

# places a row's fets with their bottom rings at y = base, left to right; returns each one's centre
# and half size
proc place_row {row base} {
    global gap x0
    set x $x0
    set boxes {}
    foreach f $row {
        lassign $f inst type w l strips gates body space
        set params [list w $w l $l nf [llength $gates] m 1 guard 1 topc 1 botc 0 full_metal 1]
        lassign [place $type $inst 0 0 $params] - - fx fy
        if {$space ne "" && [llength $boxes]} { set x [expr {$x - $gap + $space}] }
        set cx [expr {$x + $fx}]
        set cy [expr {$base + $fy}]
        select cell $inst
        move [cf::um $cx] [cf::um $cy]
        select clear
        lappend boxes [list $cx $cy $fx $fy]
        set x [expr {$cx + $fx + $gap}]
    }
    return $boxes
}

# stubs from each strip, body and gate run to its own track: channel below from y = base down,
# channel above from y = over up
proc wire_row {row boxes base over below above} {
    global tp sw clear
    foreach f $row b $boxes {
        lassign $f inst type w l strips gates body
        lassign $b cx cy fx fy
        set nf    [llength $gates]
        # the generator's own spacings: a short gate's strips sit 0.44 um apart alone, 0.48 um
        # in a multi-finger device, which it also centres on its diffusion
        set short [expr {$l < 0.5}]
        if {$short && $nf > 1} {
            set pitch 0.48
            set sy $cy
        } else {
            set pitch [expr {$short ? 0.44 : $l + 0.29}]
            set sy [expr {$cy - ([string match *pfet* $type] ? 0.18 : 0.155)}]
        }
        set half [expr {max($l / 2.0 - 0.02, 0.145)}]
        set gy   [expr {$cy + $fy - 0.51}]

        # strips down
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set ty [expr {$base - $clear - [lsearch $below $net] * $tp}]
            cf::wire m1 $sw $sx $sy $sx $ty
            cf::via m1 m2 $sx $ty
            track $net $ty $sx
        }

        # body from the ring's lower left corner
        set bx [expr {$cx - $fx}]
        set by [expr {$cy - $fy}]
        set ty [expr {$base - $clear - [lsearch $below $body] * $tp}]
        cf::via li m1 $bx $by
        cf::wire m1 $sw $bx $by $bx $ty
        cf::via m1 m2 $bx $ty
        track $body $ty $bx

        # gates up, one stub for each run of fingers on one net
        set j 0
        while {$j < $nf} {
            set net [lindex $gates $j]
            set e $j
            while {$e + 1 < $nf && [lindex $gates [expr {$e + 1}]] eq $net} { incr e }
            set xa [expr {$cx + ($j - ($nf - 1) / 2.0) * $pitch}]
            set xb [expr {$cx + ($e - ($nf - 1) / 2.0) * $pitch}]
            cf::rect m1 [expr {$xa - $half}] [expr {$gy - 0.115}] [expr {$xb + $half}] [expr {$gy + 0.115}]
            set ty [expr {$over + $clear + [lsearch $above $net] * $tp}]
            cf::wire m1 $sw $xa $gy $xa $ty
            cf::via m1 m2 $xa $ty
            track $net $ty $xa
            set j [expr {$e + 1}]
        }
    }
}

# unit arrays: a dummy finger at each end, then pairs of fingers around their own drain strip, so
# each unit shares a source strip with its neighbours
proc units {rail pairs} {
    set strips [list $rail $rail]
    set gates [list $rail]
    foreach p $pairs {
        lassign $p drain gate
        lappend strips $drain $rail
        lappend gates $gate $gate
    }
    lappend strips $rail
    lappend gates $rail
    return [list $strips $gates]
}

# ---- rows, bottom to top
# Sinks: MN0's ten units and MBT's eight share one diffusion, interleaved N B N B ... N so that the
# follower's tail tracks the ib diode along the row; MN's ten units beside them.
lassign [units vss {{ib ib} {bt ib} {ib ib} {bt ib} {ib ib} {bt ib} {ib ib} {bt ib} {ib ib}}] s1 g1
lassign [units vss {{n vbn} {n vbn} {n vbn} {n vbn} {n vbn}}] s2 g2
set row1 [list \
    [list XMN0 sky130_fd_pr__nfet_01v8 1.2 2 $s1 $g1 vss] \
    [list XMN  sky130_fd_pr__nfet_01v8 1.2 2 $s2 $g2 vss]]

# Each switch pair side by side in one shared ring, the switch node's strips facing (the generator
# contacts every other short gate from below, so short gates get a device each), next to the
# cascode. The followers that hold vx at vi come next, beside the dummy switches on vx: the nmos
# pair in halves of W = 10 um, ABBA about its shared tail strips, and the pmos half's mirror load,
# ABBA too.
set row2 {
    {XMSUN  sky130_fd_pr__nfet_01v8     3    0.15 {vi sp}  {up}  vss}
    {XMSUDN sky130_fd_pr__nfet_01v8     3    0.15 {sp vx}  {upb} vss 0}
    {XMSD   sky130_fd_pr__nfet_01v8     2    0.15 {vi sn}  {dn}  vss}
    {XMSDD  sky130_fd_pr__nfet_01v8     2    0.15 {sn vx}  {dnb} vss 0}
    {XMNC   sky130_fd_pr__nfet_01v8     2    0.5  {n sn n sn n sn n sn n sn n} {gn gn gn gn gn gn gn gn gn gn} vss}
    {XMB1   sky130_fd_pr__nfet_01v8_lvt 10   2    {b1 bt vx bt b1} {vi vx vx vi} vss}
    {XMC3   sky130_fd_pr__nfet_01v8_lvt 4    4    {vss c1 vss vx vss vx vss c1 vss} {c1 c1 c1 c1 c1 c1 c1 c1} vss}
    {XMEI   sky130_fd_pr__nfet_01v8     0.42 0.15 {enb vss} {en}  vss}
    {XME1   sky130_fd_pr__nfet_01v8     0.42 0.15 {vss ib}  {enb} vss 0}
    {XMGN1  sky130_fd_pr__nfet_01v8     0.42 0.15 {vbnc gn} {en}  vss}
    {XMGN2  sky130_fd_pr__nfet_01v8     0.42 0.15 {gn vss}  {enb} vss 0}
    {XMGP1  sky130_fd_pr__nfet_01v8     0.42 0.15 {vbpc gp} {en}  vss}
    {XMPK   sky130_fd_pr__nfet_01v8     0.42 0.15 {vss vx}  {enb} vss 0}
}

# MSU and MSUD sit in their own well on sp, MSDP on vi, MSDDP on vx, MC1 and MC2 on ct; each pair
# and load sits over its partner in the row below.
set row3 {
    {XMSU   sky130_fd_pr__pfet_01v8     4    0.15 {vi sp}  {upb} sp}
    {XMSUD  sky130_fd_pr__pfet_01v8     4    0.15 {sp vx}  {up}  sp 0}
    {XMSDP  sky130_fd_pr__pfet_01v8     4    0.15 {vi sn}  {dnb} vi}
    {XMSDDP sky130_fd_pr__pfet_01v8     4    0.15 {sn vx}  {dn}  vx}
    {XMPC   sky130_fd_pr__pfet_01v8     6    0.5  {s sp s sp s sp s sp s sp s} {gp gp gp gp gp gp gp gp gp gp} vdd}
    {XMC1   sky130_fd_pr__pfet_01v8_lvt 10   2    {c1 ct vx ct c1} {vi vx vx vi} ct}
    {XMB3   sky130_fd_pr__pfet_01v8_lvt 16   4    {vdd b1 vdd vx vdd vx vdd b1 vdd} {b1 b1 b1 b1 b1 b1 b1 b1} vdd}
    {XMEIP  sky130_fd_pr__pfet_01v8     0.84 0.15 {enb vdd} {en} vdd}
    {XMGP2  sky130_fd_pr__pfet_01v8     0.84 0.15 {vdd gp}  {en} vdd 0}
}

# Sources: MP's ten units and MCT's eight interleaved P C P ... P on one diffusion, as the sinks.
lassign [units vdd {{s vbp} {ct vbp} {s vbp} {ct vbp} {s vbp} {ct vbp} {s vbp} {ct vbp} {s vbp}}] s4 g4
set row4 [list [list XMP sky130_fd_pr__pfet_01v8 8 2 $s4 $g4 vdd]]

# ---- follower capacitor: two 30 um squares above the vss rail
set cap_w 30
set cap_y [expr {$rail + 2.0 + 15.2}]
set caps {}
foreach {inst cx} [list XCX0 [expr {$x0 + 16.0}] XCX1 [expr {$x0 + 16.0 + 34.0}]] {
    place sky130_fd_pr__cap_mim_m3_1 $inst $cx $cap_y [list w $cap_w l $cap_w]
    lappend caps $cx
}
set y [expr {$cap_y + 15.2 + 1.5}]

# bottom plates down to the rail
foreach cx $caps {
    cf::rect m3 [expr {$cx - 2.0}] 0.3 [expr {$cx + 2.0}] [expr {$cap_y - 15.0}]
    foreach dx {-1.2 0 1.2} { cf::via m2 m3 [expr {$cx + $dx}] [expr {$rail / 2.0}] }
}

# top plates up on m4, then across to vx
set m4_y [expr {$cap_y + 16.5}]
foreach cx $caps { cf::wire m4 1.0 $cx $cap_y $cx $m4_y }

# ---- rows and their channels
set x_rows 0
foreach r {row1 row2 row3 row4} {
    lassign [row_nets [set $r]] below above
    set base [expr {$y + ([llength $below] - 1) * $tp + $clear}]
    set boxes [place_row [set $r] $base]
    set over $base
    foreach b $boxes {
        lassign $b cx cy fx fy
        set over   [expr {max($over, $cy + $fy)}]
        set x_rows [expr {max($x_rows, $cx + $fx)}]
    }
    wire_row [set $r] $boxes $base $over $below $above
    set y [expr {$over + $clear + ([llength $above] - 1) * $tp + $clear}]
}

# ---- trunks
# Each net's tracks run to its own m3 trunk, on the left for the PFD's nets, the switch nodes and
# vi, on the right for the rest; the supplies' trunks are wider.
set x_right [expr {max($x_rows, [lindex $caps end] + 16.0) + 2.0}]
set trunk {}
set i 0
foreach net $left {
    dict set trunk $net [expr {0.8 + $i * $rp}]
    incr i
}
dict set trunk vss [expr {$x_right + 0.5}]
dict set trunk vdd [expr {$x_right + 2.0}]
set i 0
foreach net [lrange $right 2 end] {
    dict set trunk $net [expr {$x_right + 3.5 + $i * $rp}]
    incr i
}
set x_end [expr {[tcl::mathfunc::max {*}[dict values $trunk]] + 1.5}]
set y_top [expr {$y + 0.5}]

# supply rails along the bottom and top edges
cf::rect m2 0 0 $x_end $rail
cf::rect m2 0 $y_top $x_end [expr {$y_top + $rail}]

# vx also takes the capacitor's top plate on m4
cf::wire m4 1.0 [lindex $caps 0] $m4_y [dict get $trunk vx] $m4_y
cf::via m3 m4 [dict get $trunk vx] $m4_y

foreach net [dict keys $tracks] {
    set tx [dict get $trunk $net]
    set ys [lsort -real [dict keys [dict get $tracks $net]]]
    foreach ty $ys {
        lassign [dict get $tracks $net $ty] xa xb
        if {$net in $left} { set xa $tx } else { set xb $tx }
        if {$ty == [lindex $ys 0]} {
            if {$net in $pins_left}  { set xa 0.2 }
            if {$net in $pins_right} { set xb [expr {$x_end - 0.2}] }
        }
        cf::wire m2 $tw $xa $ty $xb $ty
        cf::via m2 m3 $tx $ty
    }
    set lo [lindex $ys 0]
    set hi [lindex $ys end]
    set width $rw
    switch $net {
        vss { set lo [expr {$rail / 2.0}]; set width 1.0; cf::via m2 m3 $tx $lo }
        vdd { set hi [expr {$y_top + $rail / 2.0}]; set width 1.0; cf::via m2 m3 $tx $hi }
        vx  { set lo [expr {min($lo, $m4_y)}] }
    }
    cf::wire m3 $width $tx $lo $tx $hi
}

# ---- pins
cf::pin vss m2 0 0 $x_end $rail ground
cf::pin vdd m2 0 $y_top $x_end [expr {$y_top + $rail}] power
foreach net [concat $pins_left $pins_right] {
    set ty [lindex [lsort -real [dict keys [dict get $tracks $net]]] 0]
    set h [expr {$tw / 2.0}]
    if {$net in $pins_left} {
        cf::pin $net m2 0 [expr {$ty - $h}] 1.0 [expr {$ty + $h}]
    } else {
        cf::pin $net m2 [expr {$x_end - 1.0}] [expr {$ty - $h}] $x_end [expr {$ty + $h}]
    }
}

cf::finish pump_i
quit -noprompt
