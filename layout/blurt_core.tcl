set cell blurt_core
set output build/layout

random seed 1
drc off
cellname rename (UNNAMED) $cell
load $cell

# HELPERS
# Coordinates are in um, and every device is placed by its own origin.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

proc device {type name x y parameters} {
    global made
    set key [list $type $parameters]
    if {![info exists made($key)]} {
        set values [dict merge [sg13g2::${type}_defaults] $parameters]
        set values [sg13g2::${type}_check $values]
        set made($key) [magic::gencell_makecell sg13g2::$type {*}$values]
    }
    box values 0 0 0 0
    getcell $made($key) child 0 0 parent ${x}um ${y}um
    identify $name
}

# ROWS
# A row sits on a tie rail 0.6 um tall at its base. Each unit's active starts 1.305 um above
# the base, its source and drain columns run from base + 1.375 to base + w + 1.235, and the
# generator's gate strip lies on top, from base + w + 1.445 to base + w + 1.605. A column whose
# net is the rail's drops to the rail, and a column or gate whose net has a track in the row
# gets a via to that metal2 track. Tracks are drawn last, over all their vias and risers.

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
        lassign $spec unit w l nf nets gate
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        set x [expr {$x + $half}]
        device $type $unit $x [expr {$base + 1.4 + $w / 2.0}] [concat [list w $w l $l nf $nf] $common]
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
# VSS spines on metal1 run up both sides and tie every substrate rail.

set left 0.0
set start 1.5
set right 131.5
set lpitch 22.6

# TAIL AND SINKS
# Source, drain, source units of two 20 um fingers, with one-finger dummies at the row ends.
# The sinks are interleaved across two rows, so both have one centroid across the pair.

set dummy20 {20 10 1 {VSS VSS} dummy}
set tail {20 10 2 {tnr ns tnr} -}
set sinka {20 10 2 {szr Z szr} -}
set sinkb {20 10 2 {szcr ZC szcr} -}

foreach {name base order} [list L0 0.0 {t t t t t} L1 $lpitch {b a b a b} L2 [expr {2 * $lpitch}] {a b a b a}] {
    set tracks($name) [dict create tnr [expr {$base + 2.0}] ns [expr {$base + 2.6}] \
        szr [expr {$base + 2.0}] Z [expr {$base + 6.0}] ZC [expr {$base + 15.0}] szcr [expr {$base + 19.0}] \
        VBF [expr {$base + 21.645}]]
    set units [list [concat ${name}d0 $dummy20]]
    set index 0
    foreach role $order {
        set spec [dict get {t tail a sinka b sinkb} $role]
        lappend units [concat ${name}u$index [set $spec]]
        incr index
    }
    lappend units [concat ${name}d1 $dummy20]
    rail substrate $base $left [expr {$right + 0.6}]
    row $name sg13_hv_nmos $base $start 0.5 VSS $units
    tie_gates [list ${name}u0 ${name}u1 ${name}u2 ${name}u3 ${name}u4]
    set x [column ${name}u0 1]
    rect metal1 [expr {$x - 0.15}] [expr {[strip ${name}u0]}] [expr {$x + 0.15}] [expr {$base + 21.795}]
    tap $name VBF $x [expr {$base + 21.645}]
}

# STEERING AND REQ
# The replica xrn is split around the two steering devices. Req and its MREF replica
# alternate in one row, each a source, drain, source unit, with the diode gates tied to their
# drains on metal1.

set sbase [expr {3 * $lpitch}]
set tracks(S) [dict create M [expr {$sbase + 2.0}] Z [expr {$sbase + 3.0}] ZC [expr {$sbase + 3.6}] \
    r [expr {$sbase + 4.5}] VGN [expr {$sbase + 5.4}] \
    VDD [expr {$sbase + 2.7}] vc [expr {$sbase + 3.4}] MREF [expr {$sbase + 4.1}] G1 [expr {$sbase + 6.645}] G2 [expr {$sbase + 6.645}]]
rail substrate $sbase $left [expr {$right + 0.6}]

set replica {5 0.6 8 {r VGN r VGN r VGN r VGN r} {diode 1}}
set steering [list \
    {xsd0 5 0.6 1 {VSS VSS} dummy} \
    [concat xrn1 $replica] [concat xrn2 $replica] \
    {xs1 5 0.6 8 {Z M Z M Z M Z M Z} G1} \
    {xs2 5 0.6 8 {ZC M ZC M ZC M ZC M ZC} G2} \
    [concat xrn3 $replica] [concat xrn4 $replica] \
    {xsd1 5 0.6 1 {VSS VSS} dummy}]
set x [row S sg13_hv_nmos $sbase $start 0.5 VSS $steering]

set req {
    {xqd0 5 4 1 {VSS VSS} dummy}
    {xr2 5 4 2 {VSS M VSS} {diode 1}}
    {xr2r 5 4 2 {VSS MREF VSS} {diode 1}}
    {xr1 3.25 4 2 {VDD M VDD} -}
    {xr1r 3.25 4 2 {VDD MREF VDD} -}
    {xvcd 3.25 4 2 {vc MREF vc} {diode 0}}
    {xqd1 3.25 4 1 {VSS VSS} dummy}
}
set x [row S sg13_hv_nmos $sbase [expr {$x + 2.0}] 0.5 VSS $req]
tie_gates {xr1 xr1r xvcd}

# Degeneration of the tail and sinks, 8 um bars from VSS at the bottom, szr and szcr on
# either side of tnr.
set bar8 {w 2 l 8 guard 0 bar 0 vias 0}
set ybar [expr {$sbase + 5.6}]
set index 0
foreach {net rows} {VSS {} szr {L1 L2} tnr L0 szcr {L1 L2} VSS {}} {
    set bx [expr {$x + 1.5 + 3 * $index}]
    device rppd xdeg$index $bx $ybar $bar8
    set bottom [expr {$ybar - 4.24}]
    set top [expr {$ybar + 4.24}]
    rect metal1 [expr {$bx - 0.98}] [expr {$sbase + 0.5}] [expr {$bx - 0.72}] $bottom
    if {$net eq "VSS"} {
        rect metal1 [expr {$bx - 0.98}] $bottom [expr {$bx - 0.72}] $top
    } else {
        riser $net $bx [concat $top $rows]
    }
    incr index
}

# OUTPUT WELLS AND INPUT PAIRS
# Every cascode, dump and the replica dump has its own NWell on its bulk net: the
# cascodes' sources, Z, ZC and r. The input pairs are common-centroid, A B B A between
# dummies, the PMOS pair in its own well on ps.

set pbase [expr {$sbase + 7.6}]
set tracks(P1) [dict create Z [expr {$pbase + 2.0}] ZC [expr {$pbase + 2.0}] ns [expr {$pbase + 2.0}] \
    VSS [expr {$pbase + 3.0}] r [expr {$pbase + 4.0}] bz [expr {$pbase + 5.0}] bzc [expr {$pbase + 6.2}] \
    TRIMZ [expr {$pbase + 7.4}] TRIMZC [expr {$pbase + 8.6}] ps [expr {$pbase + 9.8}] \
    VPC [expr {$pbase + 11.645}] VGP [expr {$pbase + 12.245}] \
    INP [expr {$pbase + 17.645}] INN [expr {$pbase + 18.245}]]

set x $start
foreach {unit nf l rail nets gate} {
    xcpz 4 1 bz {bz Z bz Z bz} VPC
    xcqz 4 1 TRIMZ {TRIMZ Z TRIMZ Z TRIMZ} VPC
    xd1 2 0.5 Z {VSS Z VSS} -
    xrp 8 0.5 r {r VSS r VSS r VSS r VSS r} VGP
    xd2 2 0.5 ZC {VSS ZC VSS} -
    xcqzc 4 1 TRIMZC {TRIMZC ZC TRIMZC ZC TRIMZC} VPC
    xcpzc 4 1 bzc {bzc ZC bzc ZC bzc} VPC
} {
    set x [row P1 sg13_hv_pmos $pbase [expr {$x + 0.62}] 0 $rail [list [list $unit 10 $l $nf $nets $gate]]]
    lassign [well $pbase $unit $unit] x1 x2
    rail well $pbase $x1 $x2
    set x [expr {$x + 0.62 + 1.8}]
}
tie_gates {xcpz xcqz}
tie_gates {xd1 xrp xd2}
tie_gates {xcqzc xcpzc}

set pdummy {16 2 1 {ps ps} dummy}
set ppair [list [concat xpd0 $pdummy] \
    {xp1a 16 2 2 {ps TRIMZC ps} INP} {xp2a 16 2 2 {ps TRIMZ ps} INN} \
    {xp2b 16 2 2 {ps TRIMZ ps} INN} {xp1b 16 2 2 {ps TRIMZC ps} INP} \
    [concat xpd1 $pdummy]]
set x [row P1 sg13_hv_pmos $pbase [expr {$x + 0.62}] 0.3 ps $ppair]
lassign [well $pbase xpd0 xpd1] x1 x2
rail well $pbase $x1 $x2

set ndummy {8 2 1 {VSS VSS} dummy}
set npair [list [concat xnd0 $ndummy] \
    {xn1a 8 2 2 {ns bzc ns} INP} {xn2a 8 2 2 {ns bz ns} INN} \
    {xn2b 8 2 2 {ns bz ns} INN} {xn1b 8 2 2 {ns bzc ns} INP} \
    [concat xnd1 $ndummy]]
set x1 [expr {$x + 0.62 + 0.8}]
set x [row P1 sg13_hv_nmos $pbase $x1 0.5 VSS $npair]
rail substrate $pbase $x1 $x

# VDD WELL
# The folds alternate A B B A A B B A A B, and the Req sources put the MREF unit between
# the two M units.

set vbase [expr {$pbase + 20.4}]
set tracks(P2) [dict create fzr [expr {$vbase + 2.0}] bz [expr {$vbase + 5.0}] \
    bzc [expr {$vbase + 8.0}] fzcr [expr {$vbase + 11.0}] M [expr {$vbase + 2.0}] \
    MREF [expr {$vbase + 5.0}] ips [expr {$vbase + 8.0}] ims [expr {$vbase + 11.0}] \
    vc [expr {$vbase + 2.0}] ps [expr {$vbase + 5.0}] \
    LPG [expr {$vbase + 17.645}] LPU [expr {$vbase + 17.645}]]

set vdummy {16 2 1 {VDD VDD} dummy}
set folda {16 2 2 {fzr bz fzr} -}
set foldb {16 2 2 {fzcr bzc fzcr} -}
set units [list [concat xfd0 $vdummy]]
set index 0
foreach role {a b b a a b b a a b} {
    lappend units [concat xf$index [set fold$role]]
    incr index
}
lappend units [concat xfd1 $vdummy]
set x [row P2 sg13_hv_pmos $vbase $start 0.3 VDD $units]
tie_gates {xf0 xf1 xf2 xf3 xf4 xf5 xf6 xf7 xf8 xf9}

set sources [list [concat xid0 $vdummy] \
    {xipa 16 2 1 {ips M} -} {xim 16 2 1 {ims MREF} -} {xipb 16 2 1 {M ips} -} \
    [concat xid1 $vdummy] \
    {xvci 16 2 1 {vc VDD} LPU} \
    {xtp 16 2 10 {VDD ps VDD ps VDD ps VDD ps VDD ps VDD} -}]
set x [row P2 sg13_hv_pmos $vbase [expr {$x + 0.3}] 0.3 VDD $sources]
tie_gates {xipa xim xipb}
tie_gates {xvci xtp}
lassign [well $vbase xfd0 xtp] vleft vright
rail well $vbase $vleft $vright

foreach unit {xf0 xim} {
    set ux [lindex $at($unit) 0]
    rect metal1 [expr {$ux - 0.15}] [strip $unit] [expr {$ux + 0.15}] [expr {$vbase + 17.795}]
    tap P2 LPG $ux [expr {$vbase + 17.645}]
}

# RESISTORS
# 19 um bars at a 3 um pitch: the fold pair A B B A, then ips and ims interleaved B A B,
# ten times, so each chain has the array's centroid. Every chain starts from VDD and ends on
# the bottom, next to the VDD well.

set rb [expr {$vbase + 30.0}]
set rtop [expr {$rb + 9.74}]
set rbottom [expr {$rb - 9.74}]
set tracks(R) [dict create VDD [expr {$rbottom - 0.6}]]
set rx0 2.7
set bar19 {w 2 l 19 guard 0 bar 0 vias 0}
for {set p 0} {$p < 36} {incr p} {
    device rppd xbar$p [expr {$rx0 + 3 * $p}] $rb $bar19
}

proc barx {p} {
    global rx0
    expr {$rx0 + 3 * $p}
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
