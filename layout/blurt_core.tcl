set cell blurt_core
set output build/layout

random seed 1
drc off
cellname rename (UNNAMED) $cell
load $cell

# SIZES
# One unit of each device of spice/blurt_core.spice: finger width, length and fingers. The
# placement below fixes how many units make a device, given at the end of each line.

set size(xtn) {20 5 4}      ;# 5 units
set size(xsz) {20 5 4}      ;# 5 units, interleaved with xszc
set size(xszc) {20 5 4}     ;# 5 units
set size(xs1) {5 0.6 8}
set size(xs2) {5 0.6 8}
set size(xrn) {5 0.6 8}     ;# 4 units around xs1 and xs2
set size(xr2) {5 4 2}
set size(xr2r) {5 4 2}
set size(xr1) {3.15 4 2}
set size(xr1r) {3.15 4 2}
set size(xvcd) {3.15 4 2}
set size(xcpz) {10 1 4}
set size(xcpzc) {10 1 4}
set size(xcqz) {10 1 4}
set size(xcqzc) {10 1 4}
set size(xd1) {10 0.5 2}
set size(xd2) {10 0.5 2}
set size(xrp) {10 0.5 8}
set size(xp1) {16 2 2}      ;# 2 units
set size(xp2) {16 2 2}      ;# 2 units
set size(xn1) {8 2 2}       ;# 2 units
set size(xn2) {8 2 2}       ;# 2 units
set size(xfpz) {16 2 2}     ;# 5 units
set size(xfpzc) {16 2 2}    ;# 5 units
set size(xip) {16 2 1}      ;# 2 units around xim
set size(xim) {16 2 1}
set size(xvci) {16 2 1}
set size(xtp) {16 2 10}

# Poly resistor bars as w and l. The degeneration bars are one each. xfpzr, xfpzcr, xips and
# xims are chains of 2, 2, 10 and 20 long bars.
set degeneration {2 8}
set long {2 19}

# HELPERS
# Coordinates are in um, and every device is placed by its own origin.

source [file join [file dirname [info script]] helpers.tcl]

# ROWS
# A row sits on a tie rail 0.6 um tall at its base. Each unit's active starts 1.305 um above
# the base, its source and drain columns run from base + 1.375 to base + w + 1.235, and the
# generator's gate strip lies on top, from base + w + 1.445 to base + w + 1.605. A column whose
# net is the rail's drops to the rail, and a column or gate whose net has a track in the row
# gets a via to that metal2 track. Tracks are drawn last, over all their vias and risers.
# A unit may give a seventh value, the share of its columns that is contacted, in percent.
# Such columns are centred on the finger and cannot drop to the rail.

set common {guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0}

proc column {unit k} {
    global at
    lassign $at($unit) x base w pitch nf
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

proc strip {unit} {
    global at
    lassign $at($unit) x base w
    expr {$base + $w + 1.445}
}

proc tap {row net x y} {
    global taps
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    via via1 $x $y
    lappend taps($row,$net) $x
}

proc patch {unit k} {
    global at
    lassign $at($unit) x base w
    set cx [column $unit $k]
    rect metal1 [expr {$cx - 0.13}] [expr {$base + $w + 1.2}] [expr {$cx + 0.13}] [expr {$base + $w + 1.605}]
}

proc row {row type base x gap rail units} {
    global at tracks common
    foreach spec $units {
        lassign $spec unit w l nf nets gate cover
        if {$cover eq ""} {
            set cover 100
        }
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        set x [expr {$x + $half}]
        device $type $unit $x [expr {$base + 1.4 + $w / 2.0}] [concat [list w $w l $l nf $nf diffcov $cover] $common]
        set at($unit) [list $x $base $w $pitch $nf]
        set k 0
        foreach net $nets {
            set cx [column $unit $k]
            if {$net eq $rail} {
                rect metal1 [expr {$cx - 0.13}] [expr {$base + 0.5}] [expr {$cx + 0.13}] [expr {$base + 1.4}]
            }
            if {[dict exists $tracks($row) $net]} {
                tap $row $net $cx [dict get $tracks($row) $net]
            }
            incr k
        }
        switch -- [lindex $gate 0] {
            - {}
            dummy {patch $unit 0}
            diode {patch $unit [lindex $gate 1]}
            default {
                set y [dict get $tracks($row) $gate]
                rect metal1 [expr {$x - 0.15}] [expr {$base + $w + 1.445}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                tap $row $gate $x $y
            }
        }
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# gate strips of neighbouring units on one gate net
proc tie_gates {units} {
    foreach left [lrange $units 0 end-1] right [lrange $units 1 end] {
        global at
        set y [strip $left]
        rect metal1 [column $left [lindex $at($left) 4]] $y [column $right 0] [expr {$y + 0.16}]
    }
}

# a unit of a device, its columns alternating between an outer and an inner net
proc unit {name device outer inner gate} {
    global size
    lassign $size($device) w l nf
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $inner : $outer}]
    }
    list $name $w $l $nf $nets $gate
}

# a one-finger dummy of a device's size
proc dummy {name device net} {
    global size
    lassign $size($device) w l
    list $name $w $l 1 [list $net $net] dummy
}

# widest finger of some devices
proc widest {args} {
    global size
    set w 0
    foreach device $args {
        set w [expr {max($w, [lindex $size($device) 0])}]
    }
    return $w
}

proc rail {kind base x1 x2} {
    if {$kind eq "substrate"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    rect $diffusion $x1 $base $x2 [expr {$base + 0.6}]
    rect $contact [expr {$x1 + 0.2}] [expr {$base + 0.19}] [expr {$x2 - 0.2}] [expr {$base + 0.41}]
    rect metal1 $x1 $base $x2 [expr {$base + 0.6}]
}

# NWell 0.62 um around the actives of the units and around the rail below them
proc well {base first last} {
    global at
    set x1 [expr {[column $first 0] - 0.77}]
    set x2 [expr {[column $last [lindex $at($last) 4]] + 0.77}]
    set top 0
    foreach unit [list $first $last] {
        lassign $at($unit) x b w
        set top [expr {max($top, $b + $w + 1.925)}]
    }
    rect nwell $x1 [expr {$base - 0.62}] $x2 $top
    list [expr {$x1 + 0.62}] [expr {$x2 - 0.62}]
}

# A riser is a metal3 line with a via2 on the track of its net in each listed row. A number
# in place of a row is a landing on metal1 there, through a stacked via1 and via2.
proc riser {net x rows} {
    global tracks taps
    set levels {}
    foreach row $rows {
        if {[string is double -strict $row]} {
            set y $row
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
            via via1 $x $y
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        } else {
            set y [dict get $tracks($row) $net]
            lappend taps($row,$net) $x
        }
        via via2 $x $y
        lappend levels $y
    }
    set levels [lsort -real $levels]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $levels 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $levels end] + 0.15}]
}

proc track_box {row net} {
    global tracks taps
    set y [dict get $tracks($row) $net]
    set xs [lsort -real $taps($row,$net)]
    list [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}

proc track_pin {name row net} {
    lassign [track_box $row $net] x1 y1 x2 y2
    pin $name metal2 $x1 $y1 [expr {$x1 + 0.3}] $y2
}

# LAYOUT PLAN
# From the bottom: the tail row, the two rows of sinks, the steering and Req row with the
# degeneration bars of the tail and sinks, the row of separate wells under the output nodes
# with the input pairs, the VDD well of the fold and Req sources, and the poly resistors.
# VSS spines on metal1 run up both sides and tie every substrate rail. Each row is as tall as
# its widest finger, and its gate tracks lie just above.

set left 0.0
set start 1.5
set ends {}
set rails {}

# TAIL AND SINKS
# Source, drain, source units with one-finger dummies at the row ends. The sinks are
# interleaved across two rows, so both have one centroid across the pair. Their columns are
# contacted over 40% of the finger only, with the tracks across the middle, which takes 5 fF
# off Z and ZC and 16 fF off ns. A finger carries 10 uA.

set base 0.0
foreach {name order} {
    L0 {xtn xtn xtn xtn xtn}
    L1 {xszc xsz xszc xsz xszc}
    L2 {xsz xszc xsz xszc xsz}
} {
    set w [widest {*}$order]
    set middle [expr {$base + 1.305 + $w / 2.0}]
    set tracks($name) [dict create tnr [expr {$middle - 1.0}] ns [expr {$middle - 3.0}] \
        szr [expr {$middle - 1.0}] Z [expr {$middle - 3.0}] ZC [expr {$middle + 3.0}] \
        szcr [expr {$middle + 1.0}] VBF [expr {$base + $w + 1.645}]]
    set units [list [dummy ${name}d0 [lindex $order 0] VSS]]
    set index 0
    foreach device $order {
        lassign [dict get {xtn {tnr ns} xsz {szr Z} xszc {szcr ZC}} $device] outer inner
        lappend units [concat [unit ${name}u$index $device $outer $inner -] 40]
        incr index
    }
    lappend units [dummy ${name}d1 [lindex $order end] VSS]
    lappend ends [row $name sg13_hv_nmos $base $start 0.5 VSS $units]
    lappend rails $base
    tie_gates [list ${name}u0 ${name}u1 ${name}u2 ${name}u3 ${name}u4]
    set x [column ${name}u0 1]
    rect metal1 [expr {$x - 0.15}] [strip ${name}u0] [expr {$x + 0.15}] [expr {$base + $w + 1.795}]
    tap $name VBF $x [expr {$base + $w + 1.645}]
    set base [expr {$base + $w + 2.6}]
}

# STEERING AND REQ
# The replica xrn is split around the two steering devices. Req and its MREF replica
# alternate in one row, each a source, drain, source unit, with the diode gates tied to their
# drains on metal1.

set sbase $base
set w [widest xs1 xs2 xrn xr2 xr2r xr1 xr1r xvcd]
set tracks(S) [dict create M [expr {$sbase + 2.0}] Z [expr {$sbase + 3.0}] ZC [expr {$sbase + 3.6}] \
    r [expr {$sbase + 4.5}] VGN [expr {$sbase + 5.4}] \
    VDD [expr {$sbase + 2.7}] vc [expr {$sbase + 3.4}] MREF [expr {$sbase + 4.1}] \
    G1 [expr {$sbase + $w + 1.645}] G2 [expr {$sbase + $w + 1.645}]]
lappend rails $sbase

set steering [list [dummy xsd0 xs1 VSS] \
    [unit xrn1 xrn r VGN {diode 1}] [unit xrn2 xrn r VGN {diode 1}] \
    [unit xs1 xs1 Z M G1] [unit xs2 xs2 ZC M G2] \
    [unit xrn3 xrn r VGN {diode 1}] [unit xrn4 xrn r VGN {diode 1}] \
    [dummy xsd1 xs2 VSS]]
set x [row S sg13_hv_nmos $sbase $start 0.5 VSS $steering]

set req [list [dummy xqd0 xr2 VSS] \
    [unit xr2 xr2 VSS M {diode 1}] [unit xr2r xr2r VSS MREF {diode 1}] \
    [unit xr1 xr1 VDD M -] [unit xr1r xr1r VDD MREF -] \
    [unit xvcd xvcd vc MREF {diode 0}] [dummy xqd1 xvcd VSS]]
set x [row S sg13_hv_nmos $sbase [expr {$x + 2.0}] 0.5 VSS $req]
lappend ends $x
tie_gates {xr1 xr1r xvcd}

# Degeneration of the tail and sinks, bars from VSS at the bottom, szr and szcr on either
# side of tnr.
lassign $degeneration bw bl
set bar [list w $bw l $bl guard 0 bar 0 vias 0]
set bottom [expr {$sbase + 1.36}]
set top [expr {$bottom + $bl + 0.48}]
set ybar [expr {($bottom + $top) / 2.0}]
set index 0
foreach {net rows} {VSS {} szr {L1 L2} tnr L0 szcr {L1 L2} VSS {}} {
    set bx [expr {$x + 1.5 + ($bw + 1) * $index}]
    device rppd xdeg$index $bx $ybar $bar
    set cx [expr {$bx - $bw / 2.0 + 0.02}]
    rect metal1 $cx [expr {$sbase + 0.5}] [expr {$cx + 0.26}] $bottom
    if {$net eq "VSS"} {
        rect metal1 $cx $bottom [expr {$cx + 0.26}] $top
    } else {
        riser $net $bx [concat $top $rows]
    }
    incr index
}
lappend ends [expr {$bx + $bw / 2.0}]

# OUTPUT WELLS AND INPUT PAIRS
# Every cascode, dump and the replica dump has its own NWell on its bulk net: the
# cascodes' sources, Z, ZC and r. The input pairs are common-centroid, A B B A between
# dummies, the PMOS pair in its own well on ps.

set pbase [expr {$sbase + $w + 2.6}]
set wcascode [widest xcpz xcqz xd1 xrp xd2 xcqzc xcpzc]
set wpair [widest xp1 xp2 xn1 xn2]
set tracks(P1) [dict create Z [expr {$pbase + 2.0}] ZC [expr {$pbase + 2.0}] ns [expr {$pbase + 2.0}] \
    VSS [expr {$pbase + 3.0}] r [expr {$pbase + 4.0}] bz [expr {$pbase + 5.0}] bzc [expr {$pbase + 6.2}] \
    TRIMZ [expr {$pbase + 7.4}] TRIMZC [expr {$pbase + 8.6}] ps [expr {$pbase + 9.8}] \
    VPC [expr {$pbase + $wcascode + 1.645}] VGP [expr {$pbase + $wcascode + 2.245}] \
    INP [expr {$pbase + $wpair + 1.645}] INN [expr {$pbase + $wpair + 2.245}]]

set x $start
foreach {device rail outer inner gate} {
    xcpz bz bz Z VPC
    xcqz TRIMZ TRIMZ Z VPC
    xd1 Z VSS Z -
    xrp r r VSS VGP
    xd2 ZC VSS ZC -
    xcqzc TRIMZC TRIMZC ZC VPC
    xcpzc bzc bzc ZC VPC
} {
    set x [row P1 sg13_hv_pmos $pbase [expr {$x + 0.62}] 0 $rail [list [unit $device $device $outer $inner $gate]]]
    lassign [well $pbase $device $device] x1 x2
    rail well $pbase $x1 $x2
    set x [expr {$x + 0.62 + 1.8}]
}
tie_gates {xcpz xcqz}
tie_gates {xd1 xrp xd2}
tie_gates {xcqzc xcpzc}

set ppair [list [dummy xpd0 xp1 ps] \
    [unit xp1a xp1 ps TRIMZC INP] [unit xp2a xp2 ps TRIMZ INN] \
    [unit xp2b xp2 ps TRIMZ INN] [unit xp1b xp1 ps TRIMZC INP] \
    [dummy xpd1 xp1 ps]]
set x [row P1 sg13_hv_pmos $pbase [expr {$x + 0.62}] 0.3 ps $ppair]
lassign [well $pbase xpd0 xpd1] x1 x2
rail well $pbase $x1 $x2

set npair [list [dummy xnd0 xn1 VSS] \
    [unit xn1a xn1 ns bzc INP] [unit xn2a xn2 ns bz INN] \
    [unit xn2b xn2 ns bz INN] [unit xn1b xn1 ns bzc INP] \
    [dummy xnd1 xn1 VSS]]
set x1 [expr {$x + 0.62 + 0.8}]
set x [row P1 sg13_hv_nmos $pbase $x1 0.5 VSS $npair]
rail substrate $pbase $x1 $x
lappend ends $x

# VDD WELL
# The folds alternate A B B A A B B A A B, and the Req sources put the MREF unit between
# the two M units.

set vbase [expr {$pbase + $wpair + 4.4}]
set w [widest xfpz xfpzc xip xim xvci xtp]
set tracks(P2) [dict create fzr [expr {$vbase + 2.0}] bz [expr {$vbase + 5.0}] \
    bzc [expr {$vbase + 8.0}] fzcr [expr {$vbase + 11.0}] M [expr {$vbase + 2.0}] \
    MREF [expr {$vbase + 5.0}] ips [expr {$vbase + 8.0}] ims [expr {$vbase + 11.0}] \
    vc [expr {$vbase + 2.0}] ps [expr {$vbase + 5.0}] \
    LPG [expr {$vbase + $w + 1.645}] LPU [expr {$vbase + $w + 1.645}]]

set units [list [dummy xfd0 xfpz VDD]]
set index 0
foreach device {xfpz xfpzc xfpzc xfpz xfpz xfpzc xfpzc xfpz xfpz xfpzc} {
    lassign [dict get {xfpz {fzr bz} xfpzc {fzcr bzc}} $device] outer inner
    lappend units [unit xf$index $device $outer $inner -]
    incr index
}
lappend units [dummy xfd1 xfpzc VDD]
set x [row P2 sg13_hv_pmos $vbase $start 0.3 VDD $units]
tie_gates {xf0 xf1 xf2 xf3 xf4 xf5 xf6 xf7 xf8 xf9}

set sources [list [dummy xid0 xip VDD] \
    [unit xipa xip ips M -] [unit xim xim ims MREF -] [unit xipb xip M ips -] \
    [dummy xid1 xip VDD] \
    [unit xvci xvci vc VDD LPU] \
    [unit xtp xtp VDD ps -]]
set x [row P2 sg13_hv_pmos $vbase [expr {$x + 0.3}] 0.3 VDD $sources]
lappend ends $x
tie_gates {xipa xim xipb}
tie_gates {xvci xtp}
lassign [well $vbase xfd0 xtp] vleft vright
rail well $vbase $vleft $vright

foreach unit {xf0 xim} {
    set ux [lindex $at($unit) 0]
    rect metal1 [expr {$ux - 0.15}] [strip $unit] [expr {$ux + 0.15}] [expr {$vbase + $w + 1.795}]
    tap P2 LPG $ux [expr {$vbase + $w + 1.645}]
}

# SUBSTRATE RAILS
set right [expr {[tcl::mathfunc::max {*}$ends] + 0.34}]
foreach base $rails {
    rail substrate $base $left [expr {$right + 0.6}]
}

# RESISTORS
# Long bars at a pitch of one bar and 1 um: the fold pair A B B A, then ips and ims
# interleaved B A B, ten times, so each chain has the array's centroid. Every chain starts
# from VDD and ends on the bottom, next to the VDD well.

lassign $long rw rl
set rbottom [expr {$vbase + $w + 4.26}]
set rtop [expr {$rbottom + $rl + 0.48}]
set rb [expr {($rbottom + $rtop) / 2.0}]
set tracks(R) [dict create VDD [expr {$rbottom - 0.6}]]
set rx0 2.7
set bar [list w $rw l $rl guard 0 bar 0 vias 0]
for {set p 0} {$p < 36} {incr p} {
    device rppd xbar$p [expr {$rx0 + ($rw + 1) * $p}] $rb $bar
}

proc barx {p} {
    global rx0 rw
    expr {$rx0 + ($rw + 1) * $p}
}

proc head {p end} {
    global rtop rbottom
    expr {$end eq "top" ? $rtop : $rbottom}
}

# join two bars at one end: metal1 when they are neighbours, else a metal2 strap
proc link {p q end level name} {
    global tracks
    set y [head $p $end]
    if {$q == $p + 1} {
        rect metal1 [barx $p] [expr {$y - 0.145}] [barx $q] [expr {$y + 0.145}]
        return
    }
    set ty [expr {$y + $level}]
    dict set tracks(R) $name $ty
    foreach bar [list $p $q] {
        set bx [barx $bar]
        if {$level != 0} {
            rect metal1 [expr {$bx - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$bx + 0.15}] [expr {max($y, $ty) + 0.15}]
        }
        tap R $name $bx $ty
    }
}

proc supply {p} {
    set bx [barx $p]
    set y [head $p bottom]
    rect metal1 [expr {$bx - 0.15}] [expr {$y - 0.75}] [expr {$bx + 0.15}] $y
    tap R VDD $bx [expr {$y - 0.6}]
}

# The ends of a chain go down to the VDD well row on a riser.
proc output {p net} {
    global tracks
    set bx [barx $p]
    set y [head $p bottom]
    rect metal1 [expr {$bx - 0.15}] [expr {$y - 1.55}] [expr {$bx + 0.15}] $y
    riser $net $bx [list [expr {$y - 1.4}] P2]
}

supply 1
link 1 4 top 0 fzrmid
output 4 fzr
supply 2
link 2 3 top 0 fzcrmid
output 3 fzcr

set ims {}
set ips {}
for {set g 0} {$g < 30} {incr g} {
    if {$g % 3 == 1} {lappend ips [expr {$g + 5}]} else {lappend ims [expr {$g + 5}]}
}
supply [lindex $ims 0]
supply [lindex $ips 0]
for {set i 0} {$i < 19} {incr i} {
    set end [expr {$i % 2 ? "bottom" : "top"}]
    link [lindex $ims $i] [lindex $ims $i+1] $end 0 ims$i
}
for {set i 0} {$i < 9} {incr i} {
    if {$i % 2} {
        link [lindex $ips $i] [lindex $ips $i+1] bottom 0 ips$i
    } else {
        link [lindex $ips $i] [lindex $ips $i+1] top 0.6 ips$i
    }
}
output [lindex $ims end] ims
output [lindex $ips end] ips

# dummy bars on VSS, through the spines
foreach {p x1 x2} [list 0 $left [barx 0] 35 [barx 35] [expr {$right + 0.6}]] {
    foreach end {top bottom} {
        set y [head $p $end]
        rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    }
}

# RISERS
tap P1 VSS [expr {$left + 0.3}] [dict get $tracks(P1) VSS]
set xs1 [lindex $at(xs1) 0]
set xs2 [lindex $at(xs2) 0]
riser VBF [column L0u0 1] {L0 L1 L2}
riser Z $xs1 {L1 L2 S P1}
riser ZC $xs2 {L1 L2 S P1}
riser ns [lindex $at(xn2a) 0] {L0 P1}
riser r [column xrp 3] {S P1}
riser bz [column xf7 1] {P1 P2}
riser bzc [column xf9 1] {P1 P2}
riser M [lindex $at(xim) 0] {S P2}
riser MREF [expr {[column xim 1] + 0.8}] {S P2}
riser vc [column xvci 0] {S P2}
riser ps [column xtp 1] {P1 P2}
riser VDD [column xtp 4] [list S [expr {$vbase + 0.3}] R]

# TRACKS
foreach key [array names taps] {
    lassign [split $key ,] row net
    rect metal2 {*}[track_box $row $net]
}

# SPINES
set top [expr {$rtop + 1.0}]
rect metal1 $left 0 [expr {$left + 0.6}] $top
rect metal1 $right 0 [expr {$right + 0.6}] $top

# PORTS
pin VDD metal1 [expr {$vright - 1.0}] $vbase $vright [expr {$vbase + 0.6}]
pin VSS metal1 $left 0 [expr {$left + 0.6}] 0.6
foreach {name row net} {
    INP P1 INP INN P1 INN TRIMZ P1 TRIMZ TRIMZC P1 TRIMZC Z P1 Z ZC P1 ZC M S M MREF S MREF
    G1 S G1 G2 S G2 VGN S VGN VGP P1 VGP LPG P2 LPG LPU P2 LPU VBF L2 VBF VPC P1 VPC
} {
    track_pin $name $row $net
}

# OUTPUT
file mkdir $output
gds write $output/$cell.gds
quit -noprompt
