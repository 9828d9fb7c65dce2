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

# Substrate tie with Metal1 over its whole length.
proc main_tie {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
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
    device c8 cap_cmim [expr {$centre - 5.6}] 159.3 w 10 l 10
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
    main_tie 10.0 171.5 160.0 172.5
    main_tie 10.0 198.1 160.0 199.1
    main_tie 10.0 171.5 11.2 199.1
    main_tie 158.8 171.5 160.0 199.1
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
    device c1 cap_cmim [expr {$centre - 8.65}] $cap_y w 16.1 l 16.1
    rect m6 [expr {$centre - 7.5}] 193.0 [expr {$centre - 3.5}] 202.0
    rect m5 [expr {$centre + 2.5}] 194.0 [expr {$centre + 7.0}] $cap_y

    # CASCODE GATE CAPACITOR C9 AND FEEDS R3, R4
    device c9 cap_cmim [main_mirror 66.9] $cap_y w 57.7 l 57.7 lmax 100 wmax 100
    via_stack m2 m3 106.5 196.6 108.1 197.4
    rect m3 106.7 196.6 107.9 199.8
    via_stack m3 m6 106.0 197.2 108.6 199.8
    rect m6 106.0 197.2 108.6 202.0
    via_stack m2 m3 112.0 195.3 113.6 196.1
    rect m3 112.2 195.3 113.4 199.8
    via_stack m3 m5 112.0 197.2 114.6 199.8
    rect m5 112.0 197.2 114.6 $cap_y

    set feed_y 202.375
    foreach xc [list 72.77 [main_mirror 72.77]] name {r3 r4} {
        main_resistor $name $xc $feed_y 0.81 1.315 w 0.5 l 0.65
        rect m2 [expr {$xc - 0.18}] 199.4 [expr {$xc + 0.18}] [expr {$feed_y - 0.38}]
        via_stack m2 m3 [expr {$xc - 0.5}] 199.4 [expr {$xc + 0.5}] 200.2
        rect m3 [expr {$xc - 0.3}] 195.3 [expr {$xc + 0.3}] 200.2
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
