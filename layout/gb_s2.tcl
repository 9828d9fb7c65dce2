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
    set top [expr {$cap_y + 21.7}]
    set taps {}

    # SWITCH ROWS
    # M1 is on the left and M2 on the right. Even stripes (x or y) go down to their own bus
    # and odd ones (mid) up to the shared bus above the row.
    for {set r 0} {$r < $rows} {incr r} {
        set yd [expr {$y0 + $r * $pitch}]
        device s2_m1_$r sg13_hv_nmos $left_dev $yd w 10 l 0.45 nf $nf \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0
        device s2_m2_$r sg13_hv_nmos $right_dev $yd w 10 l 0.45 nf $nf \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0

        set low_bus [expr {$yd - 2.6}]
        set mid_bus [expr {$yd + 11.4}]
        foreach origin [list $left_dev $right_dev] {
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$origin + 0.15 + 0.83 * $k}]
                if {$k % 2 == 0} {
                    via_stack m1 m2 [expr {$xs - 0.17}] [expr {$yd + 0.25}] [expr {$xs + 0.17}] [expr {$yd + 3.25}]
                    rect m2 [expr {$xs - 0.17}] [expr {$low_bus + 1.0}] [expr {$xs + 0.17}] [expr {$yd + 0.25}]
                } else {
                    via_stack m1 m2 [expr {$xs - 0.17}] [expr {$yd + 7.11}] [expr {$xs + 0.17}] [expr {$yd + 10.11}]
                    rect m2 [expr {$xs - 0.17}] [expr {$yd + 10.11}] [expr {$xs + 0.17}] [expr {$mid_bus + 1.0}]
                }
            }
        }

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

    # SUBSTRATE TIES AND VSS
    set tap_top [expr {$y0 + ($rows - 1) * $pitch + 12.3}]
    lappend taps [list [expr {$cx - 37.15}] [expr {$y0 - 3.0}] [expr {$cx - 36.55}] $tap_top]
    lappend taps [list [expr {$cx + 36.55}] [expr {$y0 - 3.0}] [expr {$cx + 37.15}] $tap_top]
    lappend taps [list [expr {$cx - 41.4}] 1.2 [expr {$cx + 41.4}] 1.8]
    foreach box $taps {
        lassign $box x1 y1 x2 y2
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        rect m1 $x1 $y1 $x2 $y2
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
    foreach x1 [list [expr {$cx - 0.2 - $half_w - 1.2}] [expr {$cx + 0.2}]] {
        via_stack m6 m7 [expr {$x1 + 1.5}] [expr {$c3_top - 21.5}] [expr {$x1 + $half_w - 0.3}] [expr {$c3_top - 1.5}]
    }
    rect m7 [expr {$cx - $half_w + 0.1}] [expr {$c3_top - 21.5}] [expr {$cx + $trunk_out}] [expr {$c3_top - 1.5}]
    rect m7 [expr {$cx + $trunk_in}] [expr {$c3_top - 21.5}] [expr {$cx + $trunk_out}] [expr {$y0 - 2.6}]
    via_stack m2 m7 [expr {$cx + $trunk_in}] [expr {$y0 - 2.6}] [expr {$cx + $trunk_out}] [expr {$y0 + ($rows - 1) * $pitch}]
    rect m2 [expr {$cx + $trunk_in}] [expr {$y0 + ($rows - 1) * $pitch}] [expr {$cx + $trunk_out}] [expr {$mid_top + 2.5}]

    # X TRUNK, C2 AND C1
    via_stack m2 m5 [expr {$cx - $trunk_out}] [expr {$y0 - 2.6}] [expr {$cx - $trunk_in}] [expr {$cap_y + 1.0}]
    device s2_c2 cap_cmim [expr {$cx - $trunk_out}] $cap_y w 20.5 l 20.5
    set c1_x [expr {$cx + 41.3 - 18.7}]
    device s2_c1 cap_cmim $c1_x [expr {$cap_y + 3.0}] w 17.5 l 17.5
    via_stack m1 m5 [expr {$cx + 40.8}] [expr {$cap_y + 3.0}] [expr {$cx + $trunk_out}] $top

    # out joins both top plates on TopMetal2. Its pad sits over C2 only, to leave the
    # top edge above the resistors to the control pins.
    via_stack m6 m7 [expr {$cx - $trunk_out + 1.5}] [expr {$cap_y + 1.5}] [expr {$cx - $trunk_out + 20.2}] [expr {$top - 1.5}]
    via_stack m6 m7 [expr {$c1_x + 1.5}] [expr {$cap_y + 4.5}] [expr {$c1_x + 17.2}] [expr {$top - 1.5}]
    rect m7 [expr {$cx - $trunk_out + 1.5}] [expr {$cap_y + 1.5}] [expr {$c1_x + 17.2}] [expr {$cap_y + 11.5}]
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
