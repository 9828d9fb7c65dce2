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
    # Metal2 covers only the bus end of each stripe to keep the x-y wiring capacitance down.
    for {set r 0} {$r < $rows} {incr r} {
        set yd [expr {$y0 + $r * $pitch}]
        device s1_m1_l$r sg13_hv_nmos $left_dev $yd w 10 l 0.45 nf $nf \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0
        device s1_m1_r$r sg13_hv_nmos $right_dev $yd w 10 l 0.45 nf $nf \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0

        set x_bus [expr {$yd - 2.6}]
        set y_bus [expr {$yd + 11.4}]
        foreach origin [list $left_dev $right_dev] {
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$origin + 0.15 + 0.83 * $k}]
                if {$k % 2 == 0} {
                    via_stack m1 m2 [expr {$xs - 0.17}] [expr {$yd + 0.25}] [expr {$xs + 0.17}] [expr {$yd + 3.25}]
                    rect m2 [expr {$xs - 0.17}] [expr {$x_bus + 1.0}] [expr {$xs + 0.17}] [expr {$yd + 0.25}]
                } else {
                    via_stack m1 m2 [expr {$xs - 0.17}] [expr {$yd + 7.11}] [expr {$xs + 0.17}] [expr {$yd + 10.11}]
                    rect m2 [expr {$xs - 0.17}] [expr {$yd + 10.11}] [expr {$xs + 0.17}] [expr {$y_bus + 1.0}]
                }
            }
        }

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
        lassign $box x1 y1 x2 y2
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        rect m1 $x1 $y1 $x2 $y2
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
        # the halves sit 0.4 um apart to keep their top plates 1.64 um apart (TM1.b)
        set lower [expr {$top - 2 * $plate_l - 0.4}]
        device s1_c_${net}0 cap_cmim $cap_x $lower w $cap_w l $cap_l lmax 100 wmax 100
        device s1_c_${net}1 cap_cmim $cap_x [expr {$lower + $plate_l + 0.4}] w $cap_w l $cap_l lmax 100 wmax 100
        via_stack m2 m5 $trunk_x1 [expr {$y0 - 2.6}] $trunk_x2 $top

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
