set cell ccpair
set output build/layout

# fixed seed, for repeatable GDS output
random seed 1
drc off
cellname rename (UNNAMED) $cell
load $cell

# HELPERS
# Coordinates are in um, and every device is placed by its own origin.

source [file join [file dirname [info script]] helpers.tcl]

# DEVICE PARAMETERS
# Routing is drawn here, so the generator draws no vias and no guard ring.
set common {guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1}
set nunit [concat {w 2 l 1 nf 2 topc 1 botc 0} $common]
set punit [concat {w 4 l 1 nf 2 topc 0 botc 1} $common]

# Unit geometry from the generator, relative to the unit origin: drain, source and drain
# columns 0.26 um wide at these x, from y -1.025 to 0.835 (NMOS) or -1.835 to 2.025 (PMOS),
# and the gate strip from 1.045 to 1.205 (NMOS, top) or -2.205 to -2.045 (PMOS, bottom).
set columns {-1.38 0 1.38}

# NMOS ROW
# Dummy, A, B, B, A, dummy: the pair shares one centroid.
set pitch 3.6
set row {dummy a b b a dummy}
set buses {out -1.75 mir -2.45 tail -3.15}
set drains {a mir b out}
set gates {a 2.45 b 1.75}

set index 0
foreach role $row {
    set x [expr {$index * $pitch}]
    device sg13_hv_nmos n$index$role $x 0 $nunit
    if {$role eq "dummy"} {
        # gate, drains and source all on VSS, so the dummy is dropped at LVS
        rect metal1 [expr {$x - 0.13}] 0.835 [expr {$x + 0.13}] 1.045
        foreach dx $columns {
            rect metal1 [expr {$x + $dx - 0.13}] -3.9 [expr {$x + $dx + 0.13}] -1.0
        }
    } else {
        set net [dict get $drains $role]
        foreach dx $columns {
            set column [expr {$x + $dx}]
            set level [dict get $buses [expr {$dx == 0 ? "tail" : $net}]]
            rect metal1 [expr {$column - 0.13}] [expr {$level - 0.15}] [expr {$column + 0.13}] -1.0
            via via1 $column $level
        }
        set level [dict get $gates $role]
        rect metal1 [expr {$x - 0.13}] 1.1 [expr {$x + 0.13}] [expr {$level + 0.15}]
        via via1 $x $level
    }
    incr index
}
set right [expr {($index - 1) * $pitch}]

# NMOS BUSES
rect metal2 -2.0 1.6 [expr {$right + 2.0}] 1.9
rect metal2 -2.0 2.3 [expr {$right + 2.0}] 2.6
rect metal2 [expr {$pitch - 1.6}] -1.9 [expr {$right + 3.15}] -1.6
rect metal2 -3.15 -2.6 [expr {$right - $pitch + 1.6}] -2.3
rect metal2 -2.0 -3.3 [expr {$right - $pitch + 0.2}] -3.0

# SUBSTRATE TIE
rect hvpsd -2.2 -4.5 [expr {$right + 2.2}] -3.9
rect hvpsc -2.0 -4.31 [expr {$right + 2.0}] -4.09
rect metal1 -2.2 -4.5 [expr {$right + 2.2}] -3.9

# PMOS MIRROR
# over the two B units, in the middle of the row
set yp 6.0
set diode [expr {2 * $pitch}]
set mirror [expr {3 * $pitch}]
device sg13_hv_pmos p0diode $diode $yp $punit
device sg13_hv_pmos p1out $mirror $yp $punit
rect nwell [expr {$diode - 3.6}] 3.4 [expr {$mirror + 3.6}] 11.5

# gates joined, and tied to the diode's drain
rect metal1 [expr {$diode + 1.38}] [expr {$yp - 2.205}] [expr {$mirror - 1.38}] [expr {$yp - 2.045}]
rect metal1 [expr {$diode - 1.51}] [expr {$yp - 2.205}] [expr {$diode - 1.25}] [expr {$yp - 1.8}]

# drains up to their buses, sources to the well tie
foreach {x net level} [list $diode mir 8.75 $mirror out 9.45] {
    foreach dx [list [lindex $columns 0] [lindex $columns 2]] {
        rect metal1 [expr {$x + $dx - 0.13}] 8.0 [expr {$x + $dx + 0.13}] [expr {$level + 0.15}]
        via via1 [expr {$x + $dx}] $level
    }
    rect metal1 [expr {$x - 0.13}] 8.0 [expr {$x + 0.13}] 10.2
}
rect metal2 -3.15 8.6 [expr {$diode + 1.6}] 8.9
rect metal2 [expr {$mirror - 1.6}] 9.3 [expr {$right + 3.15}] 9.6

# WELL TIE
rect hvnsd [expr {$diode - 2.8}] 10.2 [expr {$mirror + 2.8}] 10.8
rect hvnsc [expr {$diode - 2.6}] 10.39 [expr {$mirror + 2.6}] 10.61
rect metal1 [expr {$diode - 2.8}] 10.2 [expr {$mirror + 2.8}] 10.8

# RISERS
# mir runs up the left side and out up the right side on metal3, over the metal2 buses.
foreach {x bottom top} [list -3.0 -2.45 8.75 [expr {$right + 3.0}] -1.75 9.45] {
    rect metal3 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    via via2 $x $bottom
    via via2 $x $top
}

# PORTS
pin VDD metal1 [expr {$diode - 2.8}] 10.2 [expr {$mirror + 2.8}] 10.8
pin VSS metal1 -2.2 -4.5 [expr {$right + 2.2}] -3.9
pin INP metal2 -2.0 2.3 -1.4 2.6
pin INN metal2 -2.0 1.6 -1.4 1.9
pin OUT metal2 [expr {$right + 2.0}] -1.9 [expr {$right + 3.15}] -1.6
pin TAIL metal2 -2.0 -3.3 -1.4 -3.0

# OUTPUT
file mkdir $output
gds write $output/$cell.gds
quit -noprompt
