# PLACEMENT
set main_width 170.0
set main_centre 85.0
set main_pitch 2.4
set main_units 60
set main_row_x 13.0

proc main_unit_x {i} {
    global main_row_x main_pitch
    return [expr {$main_row_x + $main_pitch * ($i + 0.5)}]
}

# Pattern ABBA ABBA ... so the row reads the same from both ends.
proc main_unit_is_p {i} {
    return [expr {($i % 4) == 0 || ($i % 4) == 3}]
}

proc main_mirror {x} {
    global main_width
    return [expr {$main_width - $x}]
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
    global main_width main_centre main_units
    load gb_main
    set w $main_width
    set cx $main_centre

    # BYPASS C3 AND DAMPING R1
    # Four plates, two a side; top plates ct_pa, bottom plates damp.
    set plate 71.9
    set n 0
    foreach x [list [expr {$cx - 2.0 - $plate}] [expr {$cx + 2.0}]] {
        foreach y [list 0.0 [expr {$plate + 2.0}]] {
            device c3_$n cap_cmim $x $y w 70.7 l 70.7 lmax 100 wmax 100
            incr n
        }
        # top plates of a column joined across their gap
        set column_x [expr {$x + $plate / 2.0}]
        rect m6 [expr {$column_x - 10.0}] [expr {$plate - 2.0}] [expr {$column_x + 10.0}] [expr {$plate + 4.0}]
    }
    set block_top [expr {2 * $plate + 2.0}]
    rect m5 [expr {$cx - 2.0 - $plate}] 0 [expr {$cx + 2.0 + $plate}] $block_top

    # TopMetal2 stays under 30 um wide (Slt.c), so the plates are joined on TopMetal1.
    rect m6 [expr {$cx - 4.0}] 0.8 [expr {$cx + 4.0}] 20.8
    rect m6 [expr {$cx - 4.0}] [expr {$block_top - 20.8}] [expr {$cx + 4.0}] [expr {$block_top - 0.8}]
    via_stack m6 m7 [expr {$cx - 4.0}] 0.8 [expr {$cx + 4.0}] 10.0
    pin ct_pa m7 [expr {$cx - 5.0}] 0 [expr {$cx + 5.0}] 10.0

    # R1 is four parallel pieces of w 50 in two rows; the lower row has damp below it,
    # the upper row above it, and src_main lies between the rows.
    set row_a 150.075
    set row_b 154.625
    set piece_x [expr {$cx - 2.5 - 26.02}]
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
    set mid_y1 [expr {$row_a + 0.38}]
    set mid_y2 [expr {$row_b - 0.38}]
    rect m2 20.0 $mid_y1 [expr {$cx - 2.5 - 1.09}] $mid_y2
    rect m2 [expr {$cx + 2.5 + 1.09}] $mid_y1 [main_mirror 20.0] $mid_y2

    # src_main columns up to the source strap
    foreach x1 [list 20.0 [main_mirror 26.0]] {
        set x2 [expr {$x1 + 6.0}]
        via_stack m2 m7 $x1 $mid_y1 $x2 $mid_y2
        rect m6 $x1 $mid_y1 $x2 181.3
        rect m7 $x1 $mid_y1 $x2 181.3
    }

    # INPUT CAPACITOR C8 AND RESISTOR R2
    device c8 cap_cmim [expr {$cx - 5.6}] 159.3 w 10 l 10
    via_stack m3 m6 80.5 171.3 83.1 173.9
    rect m6 80.5 169.5 83.1 173.9
    rect m3 80.5 173.5 82.1 175.3
    via_stack m2 m3 80.5 174.5 82.1 175.3
    rect m5 87.4 170.5 90.0 172.7
    via_stack m3 m5 87.4 171.3 90.0 172.7
    rect m3 87.9 171.3 89.5 174.0
    via_stack m2 m3 87.9 173.2 89.5 174.0

    main_resistor r2 97.0 164.9 1.56 3.09 w 2 l 4.2
    rect m2 96.07 167.055 97.93 174.0
    rect m2 96.07 160.2 97.93 162.745
    via_stack m2 m3 96.07 160.2 97.93 161.0
    rect m3 96.07 160.2 101.5 161.0
    rect m3 100.7 160.2 101.5 175.3
    via_stack m2 m3 100.5 174.5 101.7 175.3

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
    for {set i 0} {$i < $main_units} {incr i} {
        set x [main_unit_x $i]
        device cs_$i sg13_lv_nmos [expr {$x - 0.66}] $cs_y w 5 l 0.13 nf 2 \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 1
        foreach dx {-0.51 0 0.51} {
            set s [expr {$x + $dx}]
            rect m2 [expr {$s - 0.15}] $cs_lo [expr {$s + 0.15}] $cs_hi
            main_stripe_via v1 $s $cs_lo $cs_hi
            if {$dx != 0} {
                main_stripe_via v2 $s $cs_lo $cs_hi
            }
        }
        # drain up to the cascode's source
        rect m1 [expr {$x - 0.15}] $cs_hi [expr {$x + 0.15}] 184.35
        rect m2 [expr {$x - 0.15}] $cs_hi [expr {$x + 0.15}] 184.35
        via_stack m1 m2 [expr {$x - 0.6}] 181.55 [expr {$x + 0.6}] 184.1
        if {[main_unit_is_p $i]} {
            via_stack m2 m3 [expr {$x - 0.6}] 181.75 [expr {$x + 0.6}] 182.65
        } else {
            via_stack m2 m3 [expr {$x - 0.6}] 183.0 [expr {$x + 0.6}] 183.9
        }
        # gate stub to inp (near bus) or inn (far bus)
        if {[main_unit_is_p $i]} {
            set bus_y1 174.5
            set bus_y2 175.3
        } else {
            set bus_y1 173.2
            set bus_y2 174.0
        }
        rect m1 [expr {$x - 0.2}] $bus_y1 [expr {$x + 0.2}] 176.23
        via_stack m1 m2 [expr {$x - 0.2}] $bus_y1 [expr {$x + 0.2}] $bus_y2
    }

    # cascode node straps, xp below xn
    set first [main_unit_x 0]
    set last [main_unit_x [expr {$main_units - 1}]]
    rect m3 [expr {$first - 0.6}] 181.75 [expr {$last + 0.6}] 182.65
    rect m3 [expr {[main_unit_x 1] - 0.6}] 183.0 [expr {[main_unit_x 58] + 0.6}] 183.9

    # input buses and pads
    rect m2 2.0 174.5 [expr {$last + 0.5}] 175.3
    rect m2 2.0 172.0 6.0 175.3
    via_stack m2 m7 0 163.5 8.5 172.0
    pin inp m7 0 163.5 8.5 172.0
    rect m2 [main_mirror [expr {$last + 0.5}]] 173.2 [main_mirror 2.0] 174.0
    rect m2 [main_mirror 6.0] 172.0 [main_mirror 2.0] 174.0
    via_stack m2 m7 [main_mirror 8.5] 163.5 $w 172.0
    pin inn m7 [main_mirror 8.5] 163.5 $w 172.0

    # source strap and pads
    via_stack m3 m6 0 $cs_lo $w $cs_hi
    foreach x1 [list 0 [main_mirror 8.5]] {
        set x2 [expr {$x1 + 8.5}]
        via_stack m3 m7 $x1 174.0 $x2 182.5
        pin src_main m7 $x1 174.0 $x2 182.5
    }

    # COMMON-GATE ROW
    # Middle stripe is the cascode source; the outer drain stripes reach the dp strap
    # over the upper half of the row or the dn strap over the lower half.
    set cg_y 184.1
    set cg_lo 184.35
    set cg_hi 194.21
    for {set i 0} {$i < $main_units} {incr i} {
        set x [main_unit_x $i]
        device cg_$i sg13_hv_nmos [expr {$x - 0.98}] $cg_y w 10 l 0.45 nf 2 \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0
        via_stack m1 m2 [expr {$x - 0.25}] $cg_lo [expr {$x + 0.25}] $cg_hi
        if {[main_unit_is_p $i]} {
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
        foreach sign {-1 1} {
            set a [expr {$x + $sign * 0.58}]
            set b [expr {$x + $sign * 1.06}]
            set x1 [expr {min($a, $b)}]
            set x2 [expr {max($a, $b)}]
            via_stack m1 m2 $x1 $cg_lo $x2 $cg_hi
            via_stack m2 m3 $x1 $strap_y1 $x2 $strap_y2
        }
        rect m1 [expr {$x - 0.2}] 194.5 [expr {$x + 0.2}] $bus_y2
        via_stack m1 m2 [expr {$x - 0.2}] $bus_y1 [expr {$x + 0.2}] $bus_y2
    }

    # cascode gate buses
    rect m2 [expr {$first - 0.5}] 195.3 [expr {$last + 0.5}] 196.1
    rect m2 [expr {[main_unit_x 1] - 0.5}] 196.6 [expr {[main_unit_x 58] + 0.5}] 197.4

    # drain straps and pads
    via_stack m3 m6 0 190.1 158.0 194.2
    via_stack m3 m6 12.0 184.35 $w 188.45
    via_stack m3 m7 0 185.125 8.5 193.625
    pin dp m7 0 185.125 8.5 193.625
    via_stack m3 m7 [main_mirror 8.5] 185.125 $w 193.625
    pin dn m7 [main_mirror 8.5] 185.125 $w 193.625

    # DRAIN CAPACITOR C1
    # Top plate dp, bottom plate dn; dn climbs to TopMetal2 to cross the dp strap.
    set cap_y 200.6
    device c1 cap_cmim [expr {$cx - 8.65}] $cap_y w 16.1 l 16.1
    rect m6 78.0 193.0 83.0 202.0
    rect m5 87.0 196.0 92.0 $cap_y
    via_stack m5 m7 87.0 196.0 92.0 199.6
    rect m7 87.0 184.35 92.0 199.6
    via_stack m6 m7 87.0 184.35 92.0 188.45

    # CASCODE GATE CAPACITOR C9 AND FEEDS R3, R4
    device c9 cap_cmim [main_mirror 66.9] $cap_y w 57.7 l 57.7 lmax 100 wmax 100
    via_stack m2 m3 106.5 195.3 108.1 196.1
    rect m3 106.7 195.3 107.9 199.8
    via_stack m3 m6 106.0 197.2 108.6 199.8
    rect m6 106.0 197.2 108.6 202.0
    via_stack m2 m3 112.0 196.6 113.6 197.4
    rect m3 112.2 196.6 113.4 199.8
    via_stack m3 m5 112.0 197.2 114.6 199.8
    rect m5 112.0 197.2 114.6 $cap_y

    set feed_y 202.375
    foreach xc [list 72.77 [main_mirror 72.77]] bus {cgp cgn} {
        main_resistor r_$bus $xc $feed_y 0.81 1.315 w 0.5 l 0.65
        if {$bus eq "cgp"} {
            set bus_y1 195.3
            set bus_y2 196.1
        } else {
            set bus_y1 196.6
            set bus_y2 197.4
        }
        rect m2 [expr {$xc - 0.18}] 199.4 [expr {$xc + 0.18}] [expr {$feed_y - 0.38}]
        via_stack m2 m3 [expr {$xc - 0.5}] 199.4 [expr {$xc + 0.5}] 200.2
        rect m3 [expr {$xc - 0.3}] $bus_y1 [expr {$xc + 0.3}] 200.2
        via_stack m2 m3 [expr {$xc - 0.5}] $bus_y1 [expr {$xc + 0.5}] $bus_y2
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
