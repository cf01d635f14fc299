proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A 0.2 um contact area holds exactly one cut of via1 or via2.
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

# One cell per parameter set, run through the generator's own check first.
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
