# DRAWING HELPERS
# Via cuts sit inside a margin so that every metal keeps the kit's endcap enclosure
# (0.05 um for Via1 to Via4, 0.42 um for TopVia1, 0.5 um for TopVia2).

set metal_layers {m1 m2 m3 m4 m5 m6 m7}
set via_layers {v1 v2 v3 v4 v5 v6}
set via_margins {0.06 0.06 0.06 0.06 0.45 0.55}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via_stack {from to x1 y1 x2 y2} {
    global metal_layers via_layers via_margins
    set first [lsearch $metal_layers $from]
    set last [lsearch $metal_layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        rect [lindex $metal_layers $i] $x1 $y1 $x2 $y2
    }
    for {set i $first} {$i < $last} {incr i} {
        set e [lindex $via_margins $i]
        rect [lindex $via_layers $i] [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
}

# Places a kit device with its lower-left corner at (x, y).
proc device {name generator x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$args
}
