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

# Names an inner net for probes, on metal already drawn.
proc net_label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
}

# Substrate tie with Metal1 over its whole length.
proc tie {x1 y1 x2 y2 {diff psubdiff} {contact psubdiffcont} {inset 0.2}} {
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect m1 $x1 $y1 $x2 $y2
}

# Places a kit device with its lower-left corner at (x, y).
proc device {name generator x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$args
}

# TRAP CAPACITOR
# The top plate is the common-mode node, the bottom plate goes down to the bond-wire pad.
proc draw_gb_trap {} {
    load gb_trap
    device c1 cap_cmim 0 10 w 30.5 l 30.5 lmax 100 wmax 100
    via_stack m6 m7 4 14 27.7 37.7
    label node FreeSans 0.2 0 0 0 c m7
    rect m5 4 0 27.7 11
    via_stack m5 m7 4 0 27.7 8
    label pad FreeSans 0.2 0 0 0 c m7
}

# MAIN STAGE
# PLACEMENT
# Sixty units a row at a 2.4 um pitch from x = 13 um, in a cell 170 um wide.
proc main_unit_x {i} {
    return [expr {13.0 + 2.4 * ($i + 0.5)}]
}

proc main_mirror {x} {
    return [expr {170.0 - $x}]
}

# Pattern ABBA ABBA ... so the row reads the same from both ends.
proc main_unit_is_p {i} {
    return [expr {($i % 4) == 0 || ($i % 4) == 3}]
}

# The two halves swap tracks at the centre line, so each net meets the same
# neighbours: a unit on its first track uses the near gate bus, the lower cascode
# strap and the upper drain strap.
proc main_unit_first_track {i} {
    return [expr {[main_unit_is_p $i] == ($i < 30)}]
}

# A rppd placed by its centre; the generator places by its fixed box.
proc main_resistor {name xc yc half_x half_y args} {
    device $name rppd [expr {$xc - $half_x}] [expr {$yc - $half_y}] {*}$args bar 0
}

# Via1 or Via2 column on a narrow finger stripe, with the endcap along the stripe.
proc main_stripe_via {via x y1 y2} {
    rect $via [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
}

proc draw_gb_main {} {
    load gb_main
    set width [main_mirror 0]
    set centre [expr {$width / 2.0}]
    set units 60

    # BYPASS C3 AND DAMPING R1
    # Four plates, two a side; top plates ct_pa, bottom plates damp.
    set plate 71.9
    set n 0
    foreach x [list [expr {$centre - 2.0 - $plate}] [expr {$centre + 2.0}]] {
        foreach y [list 0.0 [expr {$plate + 2.0}]] {
            device c3_$n cap_cmim $x $y w 70.7 l 70.7 lmax 100 wmax 100
            incr n
        }
        # top plates of a column joined across their gap
        set column_x [expr {$x + $plate / 2.0}]
        rect m6 [expr {$column_x - 10.0}] [expr {$plate - 2.0}] [expr {$column_x + 10.0}] [expr {$plate + 4.0}]
    }
    set block_top [expr {2 * $plate + 2.0}]
    rect m5 [expr {$centre - 2.0 - $plate}] 0 [expr {$centre + 2.0 + $plate}] $block_top

    # TopMetal2 stays under 30 um wide (Slt.c), so the plates are joined on TopMetal1.
    rect m6 [expr {$centre - 4.0}] 0.8 [expr {$centre + 4.0}] 20.8
    rect m6 [expr {$centre - 4.0}] [expr {$block_top - 20.8}] [expr {$centre + 4.0}] [expr {$block_top - 0.8}]
    via_stack m6 m7 [expr {$centre - 4.0}] 0.8 [expr {$centre + 4.0}] 10.0
    pin ct_pa m7 [expr {$centre - 5.0}] 0 [expr {$centre + 5.0}] 10.0

    # R1 is four parallel pieces of w 50 in two rows; the lower row has damp below it,
    # the upper row above it, and src_main lies between the rows.
    set row_a 150.075
    set row_b 154.625
    set piece_x [expr {$centre - 2.5 - 26.02}]
    set sheet_x1 [expr {$piece_x - 26.02}]
    set sheet_x2 [main_mirror $sheet_x1]
    set n 0
    foreach xc [list $piece_x [main_mirror $piece_x]] {
        foreach yc [list $row_a $row_b] {
            main_resistor r1_$n $xc $yc 25.56 1.315 w 50 l 0.65
            incr n
        }
        rect m2 [expr {$xc - 24.93}] 146.6 [expr {$xc + 24.93}] [expr {$row_a - 0.38}]
        rect m2 [expr {$xc - 24.93}] [expr {$row_b + 0.38}] [expr {$xc + 24.93}] 158.1
    }
    rect m5 $sheet_x1 $block_top $sheet_x2 158.1
    via_stack m2 m5 $sheet_x1 146.6 $sheet_x2 148.0
    net_label damp m5 [expr {$centre - 1.0}] 146.6 [expr {$centre + 1.0}] 148.0
    via_stack m2 m5 $sheet_x1 156.7 $sheet_x2 158.1
    set middle_y1 [expr {$row_a + 0.38}]
    set middle_y2 [expr {$row_b - 0.38}]
    rect m2 20.0 $middle_y1 [expr {$centre - 2.5 - 1.09}] $middle_y2
    rect m2 [expr {$centre + 2.5 + 1.09}] $middle_y1 [main_mirror 20.0] $middle_y2

    # src_main columns up to the source strap
    foreach x1 [list 20.0 [main_mirror 26.0]] {
        set x2 [expr {$x1 + 6.0}]
        via_stack m2 m7 $x1 $middle_y1 $x2 $middle_y2
        rect m6 $x1 $middle_y1 $x2 181.3
        rect m7 $x1 $middle_y1 $x2 181.3
    }

    # INPUT CAPACITOR C8 AND RESISTOR R2
    device c8 cap_cmim [expr {$centre - 5.6}] 163.3 w 6 l 6
    rect m5 86.0 169.0 92.4 170.5
    via_stack m3 m6 80.5 171.3 83.1 173.9
    rect m6 80.5 169.5 83.1 173.9
    rect m5 89.8 170.5 92.4 172.7
    via_stack m3 m5 89.8 171.3 92.4 172.7
    rect m3 90.2 171.3 91.8 175.3
    via_stack m2 m3 90.0 174.5 92.0 175.3

    main_resistor r2 73.0 164.9 1.56 3.09 w 2 l 4.2
    rect m2 72.07 167.055 73.93 174.0
    rect m2 72.07 160.2 73.93 162.745
    via_stack m2 m3 72.07 160.2 73.93 161.0
    rect m3 68.5 160.2 73.93 161.0
    rect m3 68.5 160.2 69.3 175.3
    via_stack m2 m3 68.3 174.5 69.5 175.3

    # SUBSTRATE TIES
    tie 10.0 171.5 160.0 172.5
    tie 10.0 198.1 160.0 199.1
    tie 10.0 171.5 11.2 199.1
    tie 158.8 171.5 160.0 199.1
    foreach x1 {9.5 156.5} {
        set x2 [expr {$x1 + 4.0}]
        rect m3 $x1 0 $x2 172.5
        pin vss m3 $x1 0 $x2 4.0
    }
    via_stack m1 m3 10.0 171.5 11.2 172.5
    via_stack m1 m3 158.8 171.5 160.0 172.5

    # COMMON-SOURCE ROW
    # Outer stripes are src_main, the middle stripe is the drain; gate bars at the bottom.
    set cs_y 176.0
    set cs_lo 176.44
    set cs_hi 181.3
    for {set i 0} {$i < $units} {incr i} {
        set x [main_unit_x $i]
        device cs_$i sg13_lv_nmos [expr {$x - 0.66}] $cs_y w 5 l 0.13 nf 2 \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 1
        foreach dx {-0.51 0 0.51} {
            set stripe [expr {$x + $dx}]
            rect m2 [expr {$stripe - 0.15}] $cs_lo [expr {$stripe + 0.15}] $cs_hi
            main_stripe_via v1 $stripe $cs_lo $cs_hi
            if {$dx != 0} {
                main_stripe_via v2 $stripe $cs_lo $cs_hi
            }
        }
        # drain up to the cascode's source
        rect m1 [expr {$x - 0.15}] $cs_hi [expr {$x + 0.15}] 184.35
        rect m2 [expr {$x - 0.15}] $cs_hi [expr {$x + 0.15}] 184.35
        via_stack m1 m2 [expr {$x - 0.6}] 181.55 [expr {$x + 0.6}] 184.1
        if {[main_unit_first_track $i]} {
            via_stack m2 m3 [expr {$x - 0.6}] 181.75 [expr {$x + 0.6}] 182.65
            set bus_y1 174.5
            set bus_y2 175.3
        } else {
            via_stack m2 m3 [expr {$x - 0.6}] 183.0 [expr {$x + 0.6}] 183.9
            set bus_y1 173.2
            set bus_y2 174.0
        }
        rect m1 [expr {$x - 0.2}] $bus_y1 [expr {$x + 0.2}] 176.23
        via_stack m1 m2 [expr {$x - 0.2}] $bus_y1 [expr {$x + 0.2}] $bus_y2
    }

    # cascode node straps
    set first [main_unit_x 0]
    set last [main_unit_x [expr {$units - 1}]]
    set first_n_side [main_unit_x 1]
    set last_n_side [main_unit_x [expr {$units - 2}]]
    rect m3 [expr {$first - 0.6}] 181.75 [expr {$centre - 1.0}] 182.65
    rect m3 [expr {$first_n_side - 0.6}] 183.0 [expr {$centre + 0.4}] 183.9
    rect m3 [expr {$centre - 0.4}] 181.75 [expr {$centre + 0.4}] 183.9
    rect m3 [expr {$centre - 0.4}] 181.75 [expr {$last_n_side + 0.6}] 182.65
    net_label xp m3 [expr {$centre - 10.0}] 181.75 [expr {$centre - 9.0}] 182.65
    net_label xn m3 [expr {$centre - 10.0}] 183.0 [expr {$centre - 9.0}] 183.9
    rect m3 [expr {$centre + 1.0}] 183.0 [expr {$last + 0.6}] 183.9
    via_stack m3 m4 [expr {$centre - 3.5}] 181.75 [expr {$centre - 1.0}] 182.65
    via_stack m3 m4 [expr {$centre + 1.0}] 183.0 [expr {$centre + 3.5}] 183.9
    rect m4 [expr {$centre - 3.5}] 181.75 [expr {$centre + 3.5}] 183.9

    # input buses and pads
    rect m2 2.0 174.5 [expr {$centre - 1.0}] 175.3
    rect m2 [expr {$first_n_side - 0.5}] 173.2 [expr {$centre + 0.4}] 174.0
    rect m2 [expr {$centre - 0.4}] 173.2 [expr {$centre + 0.4}] 175.3
    rect m2 [expr {$centre - 0.4}] 174.5 [main_mirror 2.0] 175.3
    rect m2 [expr {$centre + 1.0}] 173.2 [expr {$last + 0.5}] 174.0
    via_stack m2 m3 [expr {$centre - 4.0}] 174.5 [expr {$centre - 1.5}] 175.3
    via_stack m2 m3 [expr {$centre + 1.5}] 173.2 [expr {$centre + 4.0}] 174.0
    rect m3 [expr {$centre - 4.0}] 173.2 [expr {$centre + 4.0}] 175.3
    rect m2 2.0 172.0 6.0 175.3
    via_stack m2 m7 0 163.5 8.5 172.0
    pin inp m7 0 163.5 8.5 172.0
    rect m2 [main_mirror 6.0] 172.0 [main_mirror 2.0] 175.3
    via_stack m2 m7 [main_mirror 8.5] 163.5 $width 172.0
    pin inn m7 [main_mirror 8.5] 163.5 $width 172.0

    # source strap and pads
    via_stack m3 m6 0 $cs_lo $width $cs_hi
    foreach x1 [list 0 [main_mirror 8.5]] {
        set x2 [expr {$x1 + 8.5}]
        via_stack m3 m7 $x1 174.0 $x2 182.5
        pin src_main m7 $x1 174.0 $x2 182.5
    }

    # COMMON-GATE ROW
    # Middle stripe is the cascode source; the outer stripes are the drain.
    set cg_y 184.1
    set cg_lo 184.35
    set cg_hi 194.21
    for {set i 0} {$i < $units} {incr i} {
        set x [main_unit_x $i]
        device cg_$i sg13_hv_nmos [expr {$x - 0.98}] $cg_y w 10 l 0.45 nf 2 \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0
        via_stack m1 m2 [expr {$x - 0.2}] $cg_lo [expr {$x + 0.2}] $cg_hi
        if {[main_unit_first_track $i]} {
            set strap_y1 190.1
            set strap_y2 194.2
            set bus_y1 195.3
            set bus_y2 196.1
        } else {
            set strap_y1 184.35
            set strap_y2 188.45
            set bus_y1 196.6
            set bus_y2 197.4
        }
        # Metal2 only under the unit's own strap, to keep dp and dn apart.
        foreach dx {-0.83 0.83} {
            set stripe [expr {$x + $dx}]
            rect m1 [expr {$stripe - 0.15}] $cg_lo [expr {$stripe + 0.15}] $cg_hi
            rect m2 [expr {$stripe - 0.15}] $strap_y1 [expr {$stripe + 0.15}] $strap_y2
            main_stripe_via v1 $stripe $strap_y1 $strap_y2
            main_stripe_via v2 $stripe $strap_y1 $strap_y2
        }
        rect m1 [expr {$x - 0.2}] 194.5 [expr {$x + 0.2}] $bus_y2
        via_stack m1 m2 [expr {$x - 0.2}] $bus_y1 [expr {$x + 0.2}] $bus_y2
    }

    # cascode gate buses
    rect m2 [expr {$first - 0.5}] 195.3 [expr {$centre - 1.0}] 196.1
    rect m2 [expr {$first_n_side - 0.5}] 196.6 [expr {$centre + 0.4}] 197.4
    rect m2 [expr {$centre - 0.4}] 195.3 [expr {$centre + 0.4}] 197.4
    rect m2 [expr {$centre - 0.4}] 195.3 [expr {$last_n_side + 0.5}] 196.1
    rect m2 [expr {$centre + 1.0}] 196.6 [expr {$last + 0.5}] 197.4
    via_stack m2 m3 [expr {$centre - 4.0}] 195.3 [expr {$centre - 1.5}] 196.1
    via_stack m2 m3 [expr {$centre + 1.5}] 196.6 [expr {$centre + 4.0}] 197.4
    rect m3 [expr {$centre - 4.0}] 195.3 [expr {$centre + 4.0}] 197.4

    # drain straps
    # dn steps up through a link on Metal3 to Metal5, dp steps down over it on TopMetal2.
    via_stack m3 m5 0 190.1 [expr {$centre - 1.9}] 194.2
    via_stack m3 m5 12.0 184.35 [expr {$centre + 1.6}] 188.45
    via_stack m3 m5 [expr {$centre - 1.6}] 184.35 [expr {$centre + 1.6}] 194.2
    via_stack m3 m5 [expr {$centre - 1.6}] 190.1 $width 194.2
    via_stack m3 m5 [expr {$centre + 1.9}] 184.35 [main_mirror 12.0] 188.45
    via_stack m5 m6 0 190.1 [expr {$centre - 3.5}] 194.2
    via_stack m5 m6 12.0 184.35 [expr {$centre - 3.5}] 188.45
    via_stack m5 m6 [expr {$centre + 3.5}] 190.1 $width 194.2
    via_stack m5 m6 [expr {$centre + 3.5}] 184.35 [main_mirror 12.0] 188.45
    via_stack m6 m7 [expr {$centre - 8.0}] 190.1 [expr {$centre - 3.5}] 194.2
    via_stack m6 m7 [expr {$centre + 3.5}] 184.35 [expr {$centre + 8.0}] 188.45
    rect m7 [expr {$centre - 8.0}] 190.1 $centre 194.2
    rect m7 [expr {$centre - 2.0}] 184.35 [expr {$centre + 2.0}] 194.2
    rect m7 $centre 184.35 [expr {$centre + 8.0}] 188.45

    via_stack m3 m7 0 185.125 8.5 193.625
    pin dp m7 0 185.125 8.5 193.625
    via_stack m3 m7 [main_mirror 8.5] 185.125 $width 193.625
    pin dn m7 [main_mirror 8.5] 185.125 $width 193.625

    # DRAIN CAPACITOR C1
    # Top plate dp from the left half's upper strap, bottom plate dn from the right half's.
    set cap_y 200.6
    device c1 cap_cmim [expr {$centre - 7.95}] $cap_y w 14.7 l 14.7
    rect m6 [expr {$centre - 7.0}] 193.0 [expr {$centre - 3.0}] 202.0
    rect m5 [expr {$centre + 2.5}] 194.0 [expr {$centre + 7.0}] $cap_y

    # CASCODE GATE FEEDS R3, R4

    set feed_y 202.375
    foreach xc [list 72.77 [main_mirror 72.77]] name {r3 r4} {
        main_resistor $name $xc $feed_y 3.06 1.315 w 5 l 0.65
        rect m2 [expr {$xc - 0.18}] 199.4 [expr {$xc + 0.18}] [expr {$feed_y - 0.38}]
        via_stack m2 m3 [expr {$xc - 0.5}] 199.4 [expr {$xc + 0.5}] 200.2
        rect m3 [expr {$xc - 0.3}] 195.3 [expr {$xc + 0.3}] 200.2
        net_label [expr {$name eq "r3" ? "cgp" : "cgn"}] m3 [expr {$xc - 0.3}] 197.5 [expr {$xc + 0.3}] 198.5
        via_stack m2 m3 [expr {$xc - 0.5}] 195.3 [expr {$xc + 0.5}] 196.1
        rect m2 [expr {$xc - 0.18}] [expr {$feed_y + 0.38}] [expr {$xc + 0.18}] 205.2
        via_stack m2 m3 [expr {$xc - 0.5}] 204.4 [expr {$xc + 0.5}] 205.2
    }

    # BIAS DECOUPLING C2
    # Top plate vc_main, bottom plate on the upper tie strip.
    device c2 cap_cmim 8.0 $cap_y w 57.7 l 57.7 lmax 100 wmax 100
    via_stack m1 m5 20.0 198.1 30.0 199.1
    rect m5 20.0 198.1 30.0 $cap_y
    via_stack m3 m6 67.6 204.0 70.2 206.6
    rect m6 65.9 204.0 67.7 206.6
    rect m3 0 204.4 [expr {[main_mirror 72.77] + 0.5}] 205.2
    pin vc_main m3 0 203.8 3.0 205.8
}

# SWITCH ROW
# Two sg13_hv devices of nf 10 um fingers side by side. Even stripes drop to the bus
# below the row and odd ones rise to the bus above it, on Metal2 over their bus end only.
proc switch_row {left_name right_name left_x right_x y nf low_bus high_bus} {
    foreach name [list $left_name $right_name] x [list $left_x $right_x] {
        device $name sg13_hv_nmos $x $y w 10 l 0.45 nf $nf \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0
    }
    foreach origin [list $left_x $right_x] {
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$origin + 0.15 + 0.83 * $k}]
            if {$k % 2 == 0} {
                via_stack m1 m2 [expr {$xs - 0.17}] [expr {$y + 0.25}] [expr {$xs + 0.17}] [expr {$y + 3.25}]
                rect m2 [expr {$xs - 0.17}] [expr {$low_bus + 1.0}] [expr {$xs + 0.17}] [expr {$y + 0.25}]
            } else {
                via_stack m1 m2 [expr {$xs - 0.17}] [expr {$y + 7.11}] [expr {$xs + 0.17}] [expr {$y + 10.11}]
                rect m2 [expr {$xs - 0.17}] [expr {$y + 10.11}] [expr {$xs + 0.17}] [expr {$high_bus + 1.0}]
            }
        }
    }
}

# SWITCH S1
proc draw_gb_s1 {} {
    load gb_s1

    # FLOOR PLAN
    # Each coupling cap is split in two halves stacked on one Metal5 plate, because a single
    # 81.6 um plate exceeds the kit's 5625 um2 limit per MIM device (MIM.g).
    set cx 119.8                ;# mirror axis
    set nf 35
    set dev_w [expr {$nf * 0.83 + 0.3}]
    set gap 2.0                 ;# between the two devices of a row
    set rows 5
    set pitch 16.4
    set y0 13.0                 ;# lower-left of the bottom row
    set top 92.0
    set cap_w 81.6
    set cap_l 40.8
    set plate_w [expr {$cap_w + 1.2}]
    set plate_l [expr {$cap_l + 1.2}]
    set trunk_in 33.0           ;# inner edge of the x and y trunks from the axis
    set trunk_out 38.0
    set left_dev [expr {$cx - $gap / 2 - $dev_w}]
    set right_dev [expr {$cx + $gap / 2}]
    set array_l $left_dev
    set array_r [expr {$right_dev + $dev_w}]
    set taps {}

    # SWITCH ROWS
    # Even stripes are x and odd ones y in both devices, so every row mirrors x onto y.
    for {set r 0} {$r < $rows} {incr r} {
        set yd [expr {$y0 + $r * $pitch}]
        set x_bus [expr {$yd - 2.6}]
        set y_bus [expr {$yd + 11.4}]
        switch_row s1_m1_l$r s1_m1_r$r $left_dev $right_dev $yd $nf $x_bus $y_bus

        # x and y buses, Metal3 broken at the gate trunk
        rect m2 [expr {$cx - $trunk_out}] $x_bus $array_r [expr {$x_bus + 2.0}]
        via_stack m2 m3 [expr {$cx - $trunk_out}] $x_bus [expr {$cx - 0.9}] [expr {$x_bus + 2.0}]
        via_stack m2 m3 [expr {$cx + 0.9}] $x_bus $array_r [expr {$x_bus + 2.0}]
        rect m2 $array_l $y_bus [expr {$cx + $trunk_out}] [expr {$y_bus + 2.0}]
        via_stack m2 m3 $array_l $y_bus [expr {$cx - 0.9}] [expr {$y_bus + 2.0}]
        via_stack m2 m3 [expr {$cx + 0.9}] $y_bus [expr {$cx + $trunk_out}] [expr {$y_bus + 2.0}]

        # gate bar across both devices, dropped to the Metal3 trunk
        rect m1 [expr {$left_dev + 0.15}] [expr {$yd + 10.32}] [expr {$array_r - 0.15}] [expr {$yd + 10.9}]
        via_stack m1 m3 [expr {$cx - 0.6}] [expr {$yd + 10.32}] [expr {$cx + 0.6}] [expr {$yd + 10.9}]

        # substrate tie above the row
        lappend taps [list [expr {$cx - 32.0}] [expr {$yd + 11.7}] [expr {$cx + 32.0}] [expr {$yd + 12.3}]]
    }
    set gate_top [expr {$y0 + ($rows - 1) * $pitch + 10.9}]

    # TIE COLUMNS AND VSS PINS
    set tap_bottom [expr {$y0 - 3.0}]
    set tap_top [expr {$y0 + ($rows - 1) * $pitch + 12.3}]
    foreach side {-1 1} {
        set inner [expr {$cx + $side * 31.4}]
        set outer [expr {$cx + $side * 32.0}]
        lappend taps [list [expr {min($inner, $outer)}] $tap_bottom [expr {max($inner, $outer)}] $tap_top]
        set near [expr {$cx + $side * 27.7}]
        set far [expr {$cx + $side * 32.2}]
        set pin_far [expr {$cx + $side * 31.7}]
        rect m1 [expr {min($near, $far)}] 3.0 [expr {max($near, $far)}] [expr {$tap_bottom + 0.6}]
        via_stack m1 m3 [expr {min($near, $pin_far)}] 3.0 [expr {max($near, $pin_far)}] 7.0
        pin vss m3 [expr {min($near, $pin_far)}] 0 [expr {max($near, $pin_far)}] 7.0
    }

    foreach box $taps {
        tie {*}$box psd psc 0.07
    }

    # COUPLING CAPS AND TRUNKS
    foreach side {-1 1} net {a b} {
        if {$side < 0} {
            set cap_x [expr {$cx - $trunk_out + 1.0 - $plate_w}]
            set trunk_x1 [expr {$cx - $trunk_out}]
            set trunk_x2 [expr {$cx - $trunk_in}]
        } else {
            set cap_x [expr {$cx + $trunk_out - 1.0}]
            set trunk_x1 [expr {$cx + $trunk_in}]
            set trunk_x2 [expr {$cx + $trunk_out}]
        }
        # the halves sit 0.4 um apart to keep their top plates 1.64 um apart (TM1.b), on one
        # Metal5 plate: a 0.4 um gap beside plates wider than 10 um is under M5.f's 0.6 um
        set lower [expr {$top - 2 * $plate_l - 0.4}]
        device s1_c_${net}0 cap_cmim $cap_x $lower w $cap_w l $cap_l lmax 100 wmax 100
        device s1_c_${net}1 cap_cmim $cap_x [expr {$lower + $plate_l + 0.4}] w $cap_w l $cap_l lmax 100 wmax 100
        rect m5 $cap_x $lower [expr {$cap_x + $plate_w}] $top
        via_stack m2 m5 $trunk_x1 [expr {$y0 - 2.6}] $trunk_x2 $top
        net_label [expr {$side < 0 ? "x" : "y"}] m3 $trunk_x1 $y0 $trunk_x2 [expr {$y0 + 1.0}]

        # top plates up to the TopMetal2 pad
        set xa [expr {$cap_x + $plate_w / 2}]
        for {set half 0} {$half < 2} {incr half} {
            set yc [expr {$lower + $half * ($plate_l + 0.4)}]
            via_stack m6 m7 [expr {$xa - 10.0}] [expr {$yc + 1.5}] [expr {$xa + 10.0}] [expr {$yc + $plate_l - 1.5}]
        }
        rect m7 [expr {$xa - 10.0}] [expr {$lower + 1.5}] [expr {$xa + 10.0}] $top
        pin $net m7 [expr {$xa - 10.0}] [expr {$top - 10.0}] [expr {$xa + 10.0}] $top
    }

    # GATE AND CHANNEL RESISTORS
    # R1 sits under the axis, and R2 and R3 under the trunks with their upper ends on x and y.
    device s1_r1 rppd [expr {$cx - 1.56}] 1.0 w 2 l 4 bar 0
    set r1_c [expr {1.0 + 0.99 + 2.0}]
    via_stack m2 m3 [expr {$cx - 0.93}] [expr {$r1_c + 2.055}] [expr {$cx + 0.93}] [expr {$r1_c + 2.425}]
    rect m3 [expr {$cx - 0.6}] [expr {$r1_c + 2.055}] [expr {$cx + 0.6}] $gate_top
    net_label gate m3 [expr {$cx - 0.6}] [expr {$r1_c + 2.5}] [expr {$cx + 0.6}] [expr {$r1_c + 3.0}]
    via_stack m2 m3 [expr {$cx - 0.93}] [expr {$r1_c - 2.425}] [expr {$cx + 0.93}] [expr {$r1_c - 2.055}]
    pin g m3 [expr {$cx - 1.0}] 0 [expr {$cx + 1.0}] [expr {$r1_c - 2.055}]

    set r_c [expr {1.0 + 0.99 + 2.2}]
    foreach side {-1 1} name {s1_r2 s1_r3} {
        set xr [expr {$cx + $side * ($trunk_in + $trunk_out) / 2}]
        device $name rppd [expr {$xr - 1.56}] 1.0 w 2 l 4.4 bar 0
        rect m2 [expr {$xr - 2.5}] [expr {$r_c + 2.255}] [expr {$xr + 2.5}] [expr {$y0 - 2.6}]
        via_stack m2 m4 [expr {$xr - 0.93}] [expr {$r_c - 2.625}] [expr {$xr + 0.93}] [expr {$r_c - 2.255}]
    }

    # channel bias bus on Metal4 under the array
    set ch_reach [expr {($trunk_in + $trunk_out) / 2 + 0.93}]
    rect m4 [expr {$cx - $ch_reach}] 0.8 [expr {$cx + $ch_reach}] 2.7
    via_stack m3 m4 [expr {$cx - 8.0}] 0.8 [expr {$cx - 6.0}] 2.7
    pin ch m3 [expr {$cx - 8.0}] 0 [expr {$cx - 6.0}] 2.7
}

# SWITCH S2
proc draw_gb_s2 {} {
    load gb_s2

    # FLOOR PLAN
    # C3 is split into two mirrored halves, because an 80 um plate exceeds the kit's
    # 5625 um2 limit per MIM device (MIM.g).
    set cx 43.5                 ;# mirror axis
    set nf 40
    set dev_w [expr {$nf * 0.83 + 0.3}]
    set gap 4.0
    set rows 4
    set pitch 16.4
    set y0 87.8                 ;# lower-left of the bottom row
    set trunk_in 38.5
    set trunk_out 43.5
    set left_dev [expr {$cx - $gap / 2 - $dev_w}]
    set right_dev [expr {$cx + $gap / 2}]
    set array_l $left_dev
    set array_r [expr {$right_dev + $dev_w}]
    set mid_top [expr {$y0 + ($rows - 1) * $pitch + 13.4}]
    set cap_y [expr {$mid_top + 3.5}]
    set top [expr {$cap_y + 24.0}]
    set taps {}

    # SWITCH ROWS
    # M1 is on the left and M2 on the right. Even stripes (x or y) go down to their own bus
    # and odd ones (mid) up to the shared bus above the row.
    for {set r 0} {$r < $rows} {incr r} {
        set yd [expr {$y0 + $r * $pitch}]
        set low_bus [expr {$yd - 2.6}]
        set mid_bus [expr {$yd + 11.4}]
        switch_row s2_m1_$r s2_m2_$r $left_dev $right_dev $yd $nf $low_bus $mid_bus

        # x and y buses below, mid bus above on Metal2 to Metal4
        via_stack m2 m3 [expr {$cx - $trunk_out}] $low_bus [expr {$cx - $gap / 2}] [expr {$low_bus + 2.0}]
        via_stack m2 m3 [expr {$cx + $gap / 2}] $low_bus [expr {$cx + $trunk_out}] [expr {$low_bus + 2.0}]
        rect m2 $array_l $mid_bus $array_r [expr {$mid_bus + 2.0}]
        rect m4 $array_l $mid_bus $array_r [expr {$mid_bus + 2.0}]
        via_stack m2 m4 $array_l $mid_bus [expr {$cx - 1.8}] [expr {$mid_bus + 2.0}]
        via_stack m2 m4 [expr {$cx + 1.8}] $mid_bus $array_r [expr {$mid_bus + 2.0}]

        # gate bars, each dropped to its own Metal3 trunk beside the axis
        rect m1 [expr {$left_dev + 0.15}] [expr {$yd + 10.32}] [expr {$cx - 0.6}] [expr {$yd + 10.9}]
        rect m1 [expr {$cx + 0.6}] [expr {$yd + 10.32}] [expr {$array_r - 0.15}] [expr {$yd + 10.9}]
        via_stack m1 m3 [expr {$cx - 1.5}] [expr {$yd + 10.32}] [expr {$cx - 0.6}] [expr {$yd + 10.9}]
        via_stack m1 m3 [expr {$cx + 0.6}] [expr {$yd + 10.32}] [expr {$cx + 1.5}] [expr {$yd + 10.9}]

        lappend taps [list [expr {$cx - 37.15}] [expr {$yd + 11.7}] [expr {$cx + 37.15}] [expr {$yd + 12.3}]]
    }

    # mid strap joining the rows, on Metal4 over the gate trunks
    rect m4 [expr {$cx - 1.0}] [expr {$y0 + 11.4}] [expr {$cx + 1.0}] $mid_top
    net_label mid m4 [expr {$cx - 1.0}] [expr {$y0 + 12.0}] [expr {$cx + 1.0}] [expr {$y0 + 13.0}]
    net_label gate1 m3 [expr {$cx - 1.5}] [expr {$y0 + 10.32}] [expr {$cx - 0.6}] [expr {$y0 + 10.9}]
    net_label gate2 m3 [expr {$cx + 0.6}] [expr {$y0 + 10.32}] [expr {$cx + 1.5}] [expr {$y0 + 10.9}]

    # SUBSTRATE TIES AND VSS
    set tap_top [expr {$y0 + ($rows - 1) * $pitch + 12.3}]
    lappend taps [list [expr {$cx - 37.15}] [expr {$y0 - 3.0}] [expr {$cx - 36.55}] $tap_top]
    lappend taps [list [expr {$cx + 36.55}] [expr {$y0 - 3.0}] [expr {$cx + 37.15}] $tap_top]
    lappend taps [list [expr {$cx - 41.4}] 1.2 [expr {$cx + 41.4}] 1.8]
    foreach box $taps {
        tie {*}$box psd psc 0.07
    }

    # the tie columns run under C3, whose lower plate is vss as well
    rect m1 [expr {$cx - 37.35}] 0 [expr {$cx - 36.35}] $tap_top
    rect m1 [expr {$cx + 36.35}] 0 [expr {$cx + 37.35}] [expr {$cap_y + 4.0}]
    rect m1 [expr {$cx + 36.35}] [expr {$cap_y + 3.0}] [expr {$cx + $trunk_out}] [expr {$cap_y + 4.0}]
    via_stack m1 m5 [expr {$cx - 41.4}] 0 [expr {$cx + 41.4}] 3.0
    pin vss m3 [expr {$cx - 4.0}] 0 [expr {$cx + 4.0}] 3.0

    # C3 AND THE Y TRUNK
    set half_w 40.0
    set half_l 80.0
    device s2_c3_l cap_cmim [expr {$cx - 0.2 - $half_w - 1.2}] 3.0 w $half_w l $half_l lmax 100 wmax 100
    device s2_c3_r cap_cmim [expr {$cx + 0.2}] 3.0 w $half_w l $half_l lmax 100 wmax 100
    set c3_top [expr {3.0 + $half_l + 1.2}]
    # one Metal5 plate under both halves: a 0.4 um gap beside plates wider than 10 um
    # would be under the 0.6 um that M5.f asks
    rect m5 [expr {$cx - 0.2}] 3.0 [expr {$cx + 0.2}] $c3_top
    foreach x1 [list [expr {$cx - 0.2 - $half_w - 1.2}] [expr {$cx + 0.2}]] {
        via_stack m6 m7 [expr {$x1 + 1.5}] [expr {$c3_top - 21.5}] [expr {$x1 + $half_w - 0.3}] [expr {$c3_top - 1.5}]
    }
    rect m7 [expr {$cx - $half_w + 0.1}] [expr {$c3_top - 21.5}] [expr {$cx + $trunk_out}] [expr {$c3_top - 1.5}]
    rect m7 [expr {$cx + $trunk_in}] [expr {$c3_top - 21.5}] [expr {$cx + $trunk_out}] [expr {$y0 - 2.6}]
    via_stack m2 m7 [expr {$cx + $trunk_in}] [expr {$y0 - 2.6}] [expr {$cx + $trunk_out}] [expr {$y0 + ($rows - 1) * $pitch}]
    net_label y m3 [expr {$cx + $trunk_in}] $y0 [expr {$cx + $trunk_out}] [expr {$y0 + 1.0}]
    rect m2 [expr {$cx + $trunk_in}] [expr {$y0 + ($rows - 1) * $pitch}] [expr {$cx + $trunk_out}] [expr {$mid_top + 2.5}]

    # X TRUNK, C2 AND C1
    via_stack m2 m5 [expr {$cx - $trunk_out}] [expr {$y0 - 2.6}] [expr {$cx - $trunk_in}] [expr {$cap_y + 1.0}]
    net_label x m3 [expr {$cx - $trunk_out}] $y0 [expr {$cx - $trunk_in}] [expr {$y0 + 1.0}]
    device s2_c2 cap_cmim [expr {$cx - $trunk_out}] $cap_y w 22.8 l 22.8
    set c1_x [expr {$cx + 41.3 - 17.9}]
    device s2_c1 cap_cmim $c1_x [expr {$cap_y + 3.0}] w 16.7 l 16.7
    via_stack m1 m5 [expr {$cx + 40.8}] [expr {$cap_y + 3.0}] [expr {$cx + $trunk_out}] $top

    # out joins both top plates on TopMetal2. Its pad sits over C2 only, to leave the
    # top edge above the resistors to the control pins.
    via_stack m6 m7 [expr {$cx - $trunk_out + 1.5}] [expr {$cap_y + 1.5}] [expr {$cx - $trunk_out + 20.2}] [expr {$top - 1.5}]
    via_stack m6 m7 [expr {$c1_x + 1.5}] [expr {$cap_y + 4.5}] [expr {$c1_x + 16.4}] [expr {$cap_y + 19.4}]
    rect m7 [expr {$cx - $trunk_out + 1.5}] [expr {$cap_y + 1.5}] [expr {$c1_x + 16.4}] [expr {$cap_y + 11.5}]
    rect m7 [expr {$cx - $trunk_out + 1.5}] [expr {$cap_y + 1.5}] [expr {$cx - $trunk_out + 20.2}] $top
    set pad_x [expr {$cx - $trunk_out + 10.85}]
    pin out m7 [expr {$pad_x - 5.0}] [expr {$top - 10.0}] [expr {$pad_x + 5.0}] $top

    # RESISTORS
    # All stand on one row above the array. Their lower pads sit 0.565 to 0.935 um above
    # the row's base and their upper pads l higher.
    set r_y [expr {$mid_top + 1.0}]
    set low_pad [list [expr {$r_y + 0.565}] [expr {$r_y + 0.935}]]
    foreach {name xr l} [list s2_r1 [expr {$cx - 2.0}] 11 s2_r2 [expr {$cx + 2.0}] 11 \
                             s2_r3 [expr {$cx - 16.0}] 15 s2_r4 [expr {$cx + 8.0}] 15 \
                             s2_r5 [expr {$cx + 16.0}] 1.6] {
        device $name rppd [expr {$xr - 0.81}] $r_y w 0.5 l $l bar 0
        set high_pad($name) [list [expr {$r_y + $l + 1.045}] [expr {$r_y + $l + 1.415}]]
    }
    lassign $low_pad p1 p2

    # gate resistors between the trunks and g
    foreach side {-1 1} name {s2_r1 s2_r2} {
        set xr [expr {$cx + $side * 2.0}]
        via_stack m2 m3 [expr {$xr - 0.25}] $p1 [expr {$xr + 0.25}] $p2
        set t1 [expr {min($cx + $side * 0.6, $cx + $side * 1.5)}]
        set t2 [expr {max($cx + $side * 0.6, $cx + $side * 1.5)}]
        rect m3 $t1 [expr {$y0 + 10.32}] $t2 $p2
        rect m3 [expr {min($t1, $xr - 0.25)}] $p1 [expr {max($t2, $xr + 0.25)}] $p2
        lassign $high_pad($name) h1 h2
        via_stack m2 m3 [expr {$xr - 0.25}] $h1 [expr {$xr + 0.25}] $h2
    }
    lassign $high_pad(s2_r1) h1 h2
    rect m3 [expr {$cx - 2.25}] $h1 [expr {$cx + 2.25}] $h2
    pin g m3 [expr {$cx - 1.0}] $h1 [expr {$cx + 1.0}] $top

    # channel resistors down to x, mid and y
    rect m2 [expr {$cx - $trunk_out}] [expr {$mid_top + 1.5}] [expr {$cx - 15.75}] [expr {$mid_top + 2.5}]
    rect m2 [expr {$cx + 7.75}] [expr {$mid_top - 1.0}] [expr {$cx + 8.25}] $p2
    rect m2 [expr {$cx + 15.75}] [expr {$mid_top + 1.5}] [expr {$cx + $trunk_out}] [expr {$mid_top + 2.5}]

    # channel bias bus on Metal4 near the top edge
    set ch_y [expr {$mid_top + 19.0}]
    foreach name {s2_r3 s2_r4 s2_r5} dx {-16.0 8.0 16.0} {
        set xr [expr {$cx + $dx}]
        lassign $high_pad($name) h1 h2
        via_stack m2 m4 [expr {$xr - 0.25}] $h1 [expr {$xr + 0.25}] $h2
        rect m4 [expr {$xr - 0.5}] $h1 [expr {$xr + 0.5}] [expr {$ch_y + 2.0}]
    }
    rect m4 [expr {$cx - 16.5}] $ch_y [expr {$cx + 16.5}] [expr {$ch_y + 2.0}]
    via_stack m3 m4 [expr {$cx + 4.0}] $ch_y [expr {$cx + 6.0}] [expr {$ch_y + 2.0}]
    pin ch m3 [expr {$cx + 4.0}] $ch_y [expr {$cx + 6.0}] $top
}

# PIN LOOK-UP
# Each cell's pin boxes are read back from its labels while it is still the cell being
# drawn; Magic does not reopen a modified cell for findlabel.
set pins {}
proc read_pins {cell names} {
    global pins
    foreach name $names {
        findlabel $name
        dict set pins $cell.$name [box values]
    }
}

proc shifted {pinbox dx dy} {
    lassign $pinbox x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Instances carry the schematic's names, so that inner nets extract as xmain_xp and so on.
proc place {cell name x y} {
    box $x $y $x $y
    getcell $cell
    identify $name
}

# CORE
# The core's centre line is x = 131. From the bottom: the ct_pa trap, the main stage with
# the src_main and src_drv traps beside its source pads, S1, then S2. Metal3 vss rails run
# down both sides and Metal3 vss buses cross the channels between the cells.
proc draw_gb_core {} {
    global pins
    set centre 131.0
    set width 262.0
    set main_x [expr {$centre - 85.0}]
    set main_y 50.0
    set s1_x [expr {$centre - 119.8}]
    set s1_y 325.0
    set s2_x [expr {$centre - 43.5}]
    set s2_y 431.0
    set trap_ct_x [expr {$centre - 15.85}]
    set trap_side_y [expr {$main_y + 178.25 - 25.85}]
    set trap_main_x [expr {$main_x - 35.7}]
    set trap_drv_x [expr {$main_x + 170.0 + 4.0}]

    load gb_core
    place gb_trap xtrap_ct $trap_ct_x 0
    place gb_main xmain $main_x $main_y
    place gb_trap xtrap_main $trap_main_x $trap_side_y
    place gb_trap xtrap_drv $trap_drv_x $trap_side_y
    place gb_s1 xs1 $s1_x $s1_y
    place gb_s2 xs2 $s2_x $s2_y

    # VSS RAILS AND BUSES
    rect m3 0 43 6 423
    rect m3 [expr {$width - 6}] 43 $width 423
    rect m3 0 43 $width 47
    rect m3 0 311 $width 315
    rect m3 0 419 $width 423
    foreach x {11.5 158.5} {
        rect m3 [expr {$main_x + $x - 2}] 47 [expr {$main_x + $x + 2}] [expr {$main_y + 2}]
    }
    foreach x {90.1 149.5} {
        rect m3 [expr {$s1_x + $x - 2}] 315 [expr {$s1_x + $x + 2}] [expr {$s1_y + 2}]
    }
    rect m3 [expr {$s2_x + 39.5}] 423 [expr {$s2_x + 47.5}] [expr {$s2_y + 1.5}]
    via_stack m3 m7 0 43 10 53
    pin vss m7 0 43 10 53
    via_stack m3 m7 [expr {$width - 10}] 43 $width 53
    pin vss m7 [expr {$width - 10}] 43 $width 53

    # S1 CONTROLS
    # g and ch drop out of S1's lower edge and leave on Metal4 towards the left side.
    set g_x [expr {$s1_x + 119.8}]
    set ch_x [expr {$s1_x + 112.8}]
    rect m3 [expr {$g_x - 1}] 317 [expr {$g_x + 1}] [expr {$s1_y + 1}]
    via_stack m3 m4 [expr {$g_x - 1}] 317 [expr {$g_x + 1}] 319
    rect m4 8 317 [expr {$g_x + 1}] 319
    pin s1_g m4 8 317 12 319
    rect m3 [expr {$ch_x - 1}] 321 [expr {$ch_x + 1}] [expr {$s1_y + 1}]
    via_stack m3 m4 [expr {$ch_x - 1}] 321 [expr {$ch_x + 1}] 323
    rect m4 8 321 [expr {$ch_x + 1}] 323
    pin s1_ch m4 8 321 12 323

    # TRAPS
    # ct_pa: the trap's top plate straight under the main stage's ct_pa pad.
    rect m7 [expr {$centre - 5}] 37 [expr {$centre + 5}] [expr {$main_y + 5}]
    pin ct_pa m7 [expr {$centre - 5}] 42 [expr {$centre + 5}] 48
    pin pad_tct m7 {*}[shifted [dict get $pins gb_trap.pad] $trap_ct_x 0]
    # src_main: a short TopMetal2 link from the trap to the main stage's left source pad.
    rect m7 [expr {$trap_main_x + 27}] [expr {$main_y + 174}] [expr {$main_x + 4}] [expr {$main_y + 182.5}]
    pin src_main m7 [expr {$trap_main_x + 28}] [expr {$main_y + 174}] [expr {$main_x - 1}] [expr {$main_y + 182.5}]
    pin pad_tmain m7 {*}[shifted [dict get $pins gb_trap.pad] $trap_main_x $trap_side_y]
    pin src_drv m7 {*}[shifted [dict get $pins gb_trap.node] $trap_drv_x $trap_side_y]
    pin pad_tdrv m7 {*}[shifted [dict get $pins gb_trap.pad] $trap_drv_x $trap_side_y]

    # PORTS ON THE CELLS' OWN PADS
    foreach {cell name port x y} [list gb_main inp inp $main_x $main_y gb_main inn inn $main_x $main_y \
                                      gb_main dp dp $main_x $main_y gb_main dn dn $main_x $main_y \
                                      gb_s1 a ia $s1_x $s1_y gb_s1 b ib $s1_x $s1_y gb_s2 out out $s2_x $s2_y] {
        pin $port m7 {*}[shifted [dict get $pins $cell.$name] $x $y]
    }
    pin vc_main m3 {*}[shifted [dict get $pins gb_main.vc_main] $main_x $main_y]
    pin s2_g m3 {*}[shifted [dict get $pins gb_s2.g] $s2_x $s2_y]
    pin s2_ch m3 {*}[shifted [dict get $pins gb_s2.ch] $s2_x $s2_y]
}

# DRAW AND WRITE
# Run from the build folder; the GDS is written beside it.
if {[catch {
    random seed 1
    draw_gb_trap
    read_pins gb_trap {node pad}
    draw_gb_main
    read_pins gb_main {inp inn dp dn ct_pa vc_main vss}
    draw_gb_s1
    read_pins gb_s1 {a b g ch vss}
    draw_gb_s2
    read_pins gb_s2 {out g ch vss}
    draw_gb_core
    load gb_core
    select top cell
    gds write gb_core.gds
} problem]} {
    puts "layout failed: $problem"
    exit 1
}
quit -noprompt
