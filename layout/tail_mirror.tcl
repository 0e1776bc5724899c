source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_tail_mirror {} {
    units microns

    # mirror image about the axis
    set pair {{layer u0 y0 u1 y1} {
        draw::rect $layer $u0 $y0 $u1 $y1
        draw::rect $layer [expr {-$u0}] $y0 [expr {-$u1}] $y1
    }}

    set via {{cut x y {w 0.2} {h 0.2}} {
        set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
        set x0 [expr {$x - $w / 2.0}]
        set y0 [expr {$y - $h / 2.0}]
        set x1 [expr {$x + $w / 2.0}]
        set y1 [expr {$y + $h / 2.0}]
        if {$cut eq "via5"} {
            draw::rect m5 [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
            draw::rect m6 [expr {$x0 - 0.32}] [expr {$y0 - 0.32}] [expr {$x1 + 0.32}] [expr {$y1 + 0.32}]
        } else {
            foreach metal [dict get $metals $cut] {
                draw::rect $metal [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
            }
        }
        draw::rect $cut $x0 $y0 $x1 $y1
    }}

    # via stack from metal1 up to the named cut
    set stack {{x y top} {
        upvar via via
        foreach cut {via1 via2 via3 via4} {
            apply $via $cut $x $y
            if {$cut eq $top} break
        }
    }}

    set tap {{kind x0 y0 x1 y1} {
        if {$kind eq "p"} {
            set diff psd
            set cont psc
        } else {
            set diff nsd
            set cont nsc
        }
        set xl [expr {min($x0, $x1)}]
        set xh [expr {max($x0, $x1)}]
        draw::rect m1 $xl $y0 $xh $y1
        draw::rect $diff [expr {$xl + 0.05}] [expr {$y0 + 0.05}] [expr {$xh - 0.05}] [expr {$y1 - 0.05}]
        draw::rect $cont [expr {$xl + 0.15}] [expr {$y0 + 0.13}] [expr {$xh - 0.15}] [expr {$y1 - 0.13}]
    }}

    # device cells
    set fixed {topc 1 botc 0 viagate 0 conn_gates 1 guard 0 doports 0}
    set unit [draw::device sg13_lv_nmos w 0.5 l 0.5 nf 20 \
        {*}$fixed viasrc 0 viadrn 100]
    set reference [draw::device sg13_lv_nmos w 0.5 l 0.5 nf 1 \
        {*}$fixed viasrc 0 viadrn 0]
    set bottom_gate {topc 0 botc 1 viagate 0 conn_gates 1 guard 0 doports 0}
    foreach {name nf} {MS0 15 MS1 3 MS2 6 MSC0 3 MSC1 6 MCB0 6 MCB1 12} {
        set switch($name) [draw::device sg13_lv_nmos w 2 l 0.13 nf $nf \
            {*}$bottom_gate viasrc 100 viadrn 100]
    }
    set nmos_logic {}
    foreach w {0.5 1 2} {
        dict set nmos_logic $w [draw::device sg13_lv_nmos w $w l 0.13 nf 1 \
            {*}$fixed viasrc 0 viadrn 100]
    }
    set pmos_inverter [draw::device sg13_lv_pmos w 1 l 0.13 nf 1 \
        {*}$bottom_gate viasrc 0 viadrn 100]
    foreach nf {2 4} {
        set pmos_supply($nf) [draw::device sg13_lv_pmos w 2 l 0.13 nf $nf \
            {*}$bottom_gate viasrc 0 viadrn 100]
        set pmos_series($nf) [draw::device sg13_lv_pmos w 2 l 0.13 nf $nf \
            {*}$bottom_gate viasrc 100 viadrn 100]
    }
    # the generator dialog caps cap_cmim at 30 um a side, gencell_makecell skips that check
    set decoupling [draw::device cap_cmim w 52 l 52 doports 0]
    set feed [draw::device cap_cmim w 7 l 7 doports 0]

    cellname create tail_mirror
    load tail_mirror
    box values 0 0 0 0

    # floorplan
    set edge 27.2
    set top 63.3
    set channel [expr {$top - 12.65}]
    set pitch 3.0
    set rows 11
    set base [expr {$channel + 0.8 - $rows * $pitch}]
    set half 10.15
    set finger 0.88
    set strap_in 20.6
    set strap_out 21.6
    set bias_in 19.5
    set bias_out 20.1
    # drain spines of each leg: side, x range; each sits under its switch
    # legs: 0 base, 1 and 2 the TAIL code legs, 3 and 4 the channel legs
    set spines {0 {-1 1.6 3.4 1 1.6 3.4} 1 {-1 9.5 10.5} 2 {1 9.7 10.7} 3 {1 5.75 6.75} 4 {-1 5.8 6.8}}

    # mirror rows
    # the row order puts the centroid of the base, code 2 and CB1 legs on row 5, next to the reference
    set legs {3 2 0 4 0 0 0 4 0 2 1}
    set reference_row 5
    set count {0 0 1 0 2 0 3 0 4 0}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$base + $row * $pitch}]
        set leg [lindex $legs $row]
        foreach side {-1 1} {
            set index [dict get $count $leg]
            dict incr count $leg
            draw::place $unit ML${leg}_$index [expr {$side * $half}] $y
            for {set j 0} {$j <= 20} {incr j} {
                set x [expr {$side * $half + ($j - 10) * $finger}]
                if {$j % 2} {
                    draw::rect m1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y - 0.8}]
                } else {
                    draw::rect m2 [expr {$x - 0.1}] [expr {$y - 0.315}] [expr {$x + 0.1}] [expr {$y + 1.2}]
                    draw::rect via2 [expr {$x - 0.1}] [expr {$y + 0.9}] [expr {$x + 0.1}] [expr {$y + 1.1}]
                }
            }
        }
        if {$row == $reference_row} {
            draw::place $reference MR 0 $y
            draw::rect m1 -0.54 [expr {$y - 0.1}] -0.34 [expr {$y + 0.35}]
            draw::rect m1 0.34 [expr {$y - 0.2}] 0.54 [expr {$y - 0.8}]
        }
        apply $tap p [expr {-$strap_out}] [expr {$y - 1.3}] $strap_out [expr {$y - 0.8}]
        draw::rect m1 [expr {-$bias_out}] [expr {$y + 0.295}] $bias_out [expr {$y + 0.455}]
        foreach side {-1 1} {
            apply $via via1 [expr {$side * ($bias_in + $bias_out) / 2.0}] [expr {$y + 0.375}] 0.4 0.2
        }
        draw::rect m3 -19.15 [expr {$y + 0.75}] 19.15 [expr {$y + 1.55}]
        foreach {side lo hi} [dict get $spines $leg] {
            draw::rect via3 [expr {$side * ($lo + 0.1)}] [expr {$y + 1.25}] [expr {$side * ($hi - 0.1)}] [expr {$y + 1.45}]
        }
    }
    set closing [expr {$base + $rows * $pitch}]
    apply $tap p -24.4 [expr {$closing - 1.3}] 24.4 [expr {$closing - 0.8}]

    # substrate straps and bias spines
    apply $pair m1 $strap_in 0 $strap_out $channel
    apply $pair m2 $bias_in 1.3 $bias_out [expr {$base + ($rows - 1) * $pitch + 0.6}]
    draw::rect m2 [expr {-$bias_out}] 0 [expr {-$bias_in}] 1.3

    # drain spines, rows of each leg up to the switches
    set first {}
    for {set row 0} {$row < $rows} {incr row} {
        set leg [lindex $legs $row]
        if {![dict exists $first $leg]} {dict set first $leg $row}
    }
    set switch_bus [expr {$channel + 2.0}]
    dict for {leg sides} $spines {
        set y0 [expr {$base + [dict get $first $leg] * $pitch + 0.75}]
        foreach {side lo hi} $sides {
            draw::rect m4 [expr {$side * $lo}] $y0 [expr {$side * $hi}] [expr {$switch_bus + 1.0}]
        }
    }

    # switches
    set switch_y [expr {$channel + 3.6}]
    set tail_bus [expr {$switch_y + 2.4}]
    set feed_bus [expr {$tail_bus + 1.45}]
    # the channel legs' A switches feed their CB switches above the tail bus, not the tail bus itself
    set upper {MS0 tail MS1 tail MS2 tail MSC0 feed MSC1 feed}
    foreach {name nf centre spine_x} {MS0 15 0 {-2.5 2.5} MS1 3 -10.0 {-10.0} MS2 6 10.2 {10.2}
                                      MSC0 3 6.25 {6.25} MSC1 6 -6.3 {-6.3}} {
        draw::place $switch($name) $name $centre [expr {$switch_y + 0.905}]
        set extent [expr {$nf * 0.255 + 0.15}]
        draw::rect m3 [expr {$centre - $extent}] $switch_bus [expr {$centre + $extent}] [expr {$switch_bus + 1.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$centre + ($j - $nf / 2.0) * 0.51}]
            if {$j % 2} {
                draw::rect m2 [expr {$x - 0.1}] $switch_bus [expr {$x + 0.1}] [expr {$switch_y + 1.0}]
                draw::rect via2 [expr {$x - 0.1}] [expr {$switch_bus + 0.3}] [expr {$x + 0.1}] [expr {$switch_bus + 0.7}]
            } elseif {[dict get $upper $name] eq "tail"} {
                draw::rect m2 [expr {$x - 0.1}] [expr {$switch_y + 1.0}] [expr {$x + 0.1}] [expr {$tail_bus + 0.5}]
                draw::rect via2 [expr {$x - 0.1}] [expr {$tail_bus + 0.1}] [expr {$x + 0.1}] [expr {$tail_bus + 0.4}]
            } else {
                draw::rect m2 [expr {$x - 0.1}] [expr {$switch_y + 1.0}] [expr {$x + 0.1}] [expr {$feed_bus + 0.4}]
                draw::rect via2 [expr {$x - 0.1}] [expr {$feed_bus + 0.1}] [expr {$x + 0.1}] [expr {$feed_bus + 0.3}]
            }
        }
        foreach x $spine_x {
            draw::rect via3 [expr {$x - 0.4}] [expr {$switch_bus + 0.3}] [expr {$x + 0.4}] [expr {$switch_bus + 0.7}]
        }
    }

    # gate jogs into the channel, the A bar joins MSC1, MS0 and MSC0
    set gate_y [expr {$switch_y - 0.22}]
    set lane_a [expr {$channel + 0.7}]
    set lane_g [expr {$channel + 1.7}]
    set lane_b [expr {$channel + 0.8}]
    draw::rect m1 -7.83 [expr {$gate_y - 0.08}] 7.015 [expr {$gate_y + 0.08}]
    foreach {from x lane} {-7.83 -8.5 lane_a -10.765 -11.4 lane_g 11.73 12.5 lane_g} {
        draw::rect m1 $from [expr {$gate_y - 0.08}] $x [expr {$gate_y + 0.08}]
        apply $via via1 $x $gate_y
        draw::rect m2 [expr {$x - 0.1}] $gate_y [expr {$x + 0.1}] [set $lane]
    }
    apply $via via1 -8.5 $lane_a
    draw::rect m1 -8.5 [expr {$lane_a - 0.2}] [expr {-$edge + 0.4}] [expr {$lane_a + 0.2}]
    apply $via via1 [expr {-$edge + 0.4}] $lane_a 0.4 0.2
    draw::rect m2 [expr {-$edge}] [expr {$lane_a - 0.2}] [expr {-$edge + 0.8}] [expr {$lane_a + 0.2}]

    # tail
    draw::rect m3 -13.6 $tail_bus 13.6 [expr {$tail_bus + 1.2}]
    draw::rect m3 -4.0 $tail_bus 4.0 $top

    # channel switches, CB1 on the left and CB0 on the right, between the feed buses and the tail
    set cb_y [expr {$channel + 8.5}]
    set tail_strip [expr {$cb_y + 2.1}]
    set cb_lines {CB1 9.6 CB0 10.3}
    foreach {name nf centre lo hi gate line} {MCB1 12 -9.5 -12.8 -4.6 -13.3 CB1 MCB0 6 8.5 5.3 10.3 10.8 CB0} {
        draw::place $switch($name) $name $centre [expr {$cb_y + 0.905}]
        draw::rect m3 $lo $feed_bus $hi [expr {$feed_bus + 0.4}]
        set inner [expr {$centre < 0 ? -4.0 : 4.0}]
        draw::rect m3 [expr {min($lo, $inner)}] $tail_strip [expr {max($hi, $inner)}] [expr {$tail_strip + 0.4}]
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$centre + ($j - $nf / 2.0) * 0.51}]
            if {$j % 2} {
                draw::rect m2 [expr {$x - 0.1}] $feed_bus [expr {$x + 0.1}] [expr {$cb_y + 1.0}]
                draw::rect via2 [expr {$x - 0.1}] [expr {$feed_bus + 0.1}] [expr {$x + 0.1}] [expr {$feed_bus + 0.3}]
            } else {
                draw::rect m2 [expr {$x - 0.1}] [expr {$cb_y + 1.0}] [expr {$x + 0.1}] [expr {$tail_strip + 0.4}]
                draw::rect via2 [expr {$x - 0.1}] [expr {$tail_strip + 0.1}] [expr {$x + 0.1}] [expr {$tail_strip + 0.3}]
            }
        }

        # gate up to its code line on metal4
        set strip [expr {$centre + ($centre < 0 ? -1 : 1) * $nf * 0.255}]
        set line_y [expr {$channel + [dict get $cb_lines $line] + 0.2}]
        draw::rect m1 $strip [expr {$cb_y - 0.3}] $gate [expr {$cb_y - 0.14}]
        apply $via via1 $gate [expr {$cb_y - 0.22}]
        draw::rect m2 [expr {$gate - 0.1}] [expr {$cb_y - 0.22}] [expr {$gate + 0.1}] $line_y
        apply $via via2 $gate $line_y
        apply $via via3 $gate $line_y
        draw::rect m4 [expr {-$edge}] [expr {$line_y - 0.2}] [expr {$gate + 0.3}] [expr {$line_y + 0.2}]
    }

    # logic, G1 from TE0 at x < 0 and G2 from TE1 at x > 0
    set riser 15.3
    set columns {17.5 20.6 23.2}
    set rail [expr {$channel + 2.6}]
    set nmos_top [expr {$rail + 3.0}]
    set pmos_bottom [expr {$nmos_top + 2.2}]
    set n_track [expr {$pmos_bottom + 2.7}]
    set g_track [expr {$pmos_bottom + 3.4}]
    set supply [expr {$pmos_bottom + 4.0}]
    set crossing 24.0
    apply $pair nwell 15.8 [expr {$pmos_bottom - 0.6}] 27.0 $top
    draw::rect m1 [expr {-$edge}] $supply $edge [expr {$supply + 0.6}]
    apply $pair m2 [expr {$crossing - 0.15}] [expr {$channel - 0.4}] [expr {$crossing + 0.15}] [expr {$rail + 0.4}]
    foreach side {-1 1} {
        set orient [expr {$side < 0 ? "h" : 0}]
        set x [expr {$side * $crossing}]
        apply $via via1 $x [expr {$channel - 0.25}]
        apply $via via1 $x [expr {$rail + 0.25}]
        if {$side < 0} {
            set names {MP12 MP13 MP10 MN12 MN13 MN10}
            set nf 2
            set wn 1
        } else {
            set names {MP14 MP15 MP11 MN14 MN15 MN11}
            set nf 4
            set wn 2
        }
        lassign $columns u1 u2 u3
        lassign $names supply_p series_p inverter_p b_n t_n inverter_n

        apply $tap p [expr {$side * ($riser - 0.2)}] $rail [expr {$side * 26.6}] [expr {$rail + 0.5}]
        apply $tap n [expr {$side * 16.1}] $supply [expr {$side * 26.6}] [expr {$supply + 0.6}]

        # nmos row, tops aligned, output contact on the inner side
        foreach u $columns w [list $wn $wn 0.5] name [list $b_n $t_n $inverter_n] {
            draw::place [dict get $nmos_logic $w] $name [expr {$side * $u}] [expr {$nmos_top - $w / 2.0 + 0.095}] $orient
            set vss [expr {$side * ($u + 0.255)}]
            draw::rect m1 [expr {$vss - 0.1}] [expr {$nmos_top - $w + 0.1}] [expr {$vss + 0.1}] [expr {$rail + 0.5}]
        }
        foreach u [list $u1 $u2] {
            set x [expr {$side * ($u - 0.255)}]
            draw::rect m2 [expr {$x - 0.1}] [expr {$rail + 0.05}] [expr {$x + 0.1}] [expr {$nmos_top - $wn / 2.0}]
            draw::rect via2 [expr {$x - 0.1}] [expr {$rail + 0.15}] [expr {$x + 0.1}] [expr {$rail + 0.35}]
        }
        draw::rect m3 [expr {$side * ($riser - 0.2)}] $rail [expr {$side * ($u2 - 0.255 + 0.2)}] [expr {$rail + 0.5}]

        # pmos row, bottoms aligned
        draw::place $pmos_supply($nf) $supply_p [expr {$side * $u1}] [expr {$pmos_bottom + 0.905}] $orient
        draw::place $pmos_series($nf) $series_p [expr {$side * $u2}] [expr {$pmos_bottom + 0.905}] $orient
        draw::place $pmos_inverter $inverter_p [expr {$side * $u3}] [expr {$pmos_bottom + 0.405}] $orient
        for {set j 0} {$j <= $nf} {incr j} {
            set x1 [expr {$side * ($u1 + ($j - $nf / 2.0) * 0.51)}]
            set x2 [expr {$side * ($u2 + ($j - $nf / 2.0) * 0.51)}]
            if {$j % 2} {
                draw::rect m1 [expr {$x1 - 0.1}] [expr {$pmos_bottom + 1.0}] [expr {$x1 + 0.1}] $supply
                set track $n_track
            } else {
                draw::rect m2 [expr {$x1 - 0.1}] [expr {$pmos_bottom + 1.0}] [expr {$x1 + 0.1}] [expr {$n_track + 0.2}]
                draw::rect via2 [expr {$x1 - 0.1}] [expr {$n_track - 0.1}] [expr {$x1 + 0.1}] [expr {$n_track + 0.1}]
                set track $g_track
            }
            draw::rect m2 [expr {$x2 - 0.1}] [expr {$pmos_bottom + 1.0}] [expr {$x2 + 0.1}] [expr {$track + 0.2}]
            draw::rect via2 [expr {$x2 - 0.1}] [expr {$track - 0.1}] [expr {$x2 + 0.1}] [expr {$track + 0.1}]
        }
        set span [expr {$nf * 0.255 + 0.1}]
        draw::rect m3 [expr {$side * ($u1 - $span)}] [expr {$n_track - 0.2}] [expr {$side * ($u2 + $span)}] [expr {$n_track + 0.2}]
        draw::rect m3 [expr {$side * ($riser - 0.2)}] [expr {$g_track - 0.2}] [expr {$side * ($u2 + $span)}] [expr {$g_track + 0.2}]
        set x [expr {$side * ($u3 + 0.255)}]
        draw::rect m1 [expr {$x - 0.1}] [expr {$pmos_bottom + 0.5}] [expr {$x + 0.1}] $supply

        # output riser from the channel lane to the top track
        set x [expr {$side * $riser}]
        draw::rect m2 [expr {$x - 0.15}] [expr {$lane_g - 0.2}] [expr {$x + 0.15}] [expr {$g_track + 0.2}]
        draw::rect m2 [expr {$side > 0 ? 12.5 : -11.4}] [expr {$lane_g - 0.2}] $x [expr {$lane_g + 0.2}]
        apply $via via2 $x [expr {$rail + 0.25}]
        apply $via via2 $x $g_track

        # gates across the middle
        foreach u $columns {
            set x [expr {$side * $u}]
            draw::rect m1 [expr {$x - 0.1}] [expr {$nmos_top + 0.14}] [expr {$x + 0.1}] [expr {$pmos_bottom - 0.14}]
        }
        set x [expr {$side * ($u3 - 0.255)}]
        draw::rect m2 [expr {$x - 0.1}] [expr {$nmos_top - 0.25}] [expr {$x + 0.1}] [expr {$pmos_bottom + 0.5}]
        draw::rect m2 $x [expr {$nmos_top + 0.55}] [expr {$side * $u2}] [expr {$nmos_top + 0.85}]
        apply $via via1 [expr {$side * $u2}] [expr {$nmos_top + 0.7}]
        draw::rect m1 [expr {$side * $u3}] [expr {$nmos_top + 1.25}] [expr {$side * ($u3 + 0.8)}] [expr {$nmos_top + 1.65}]
        apply $via via1 [expr {$side * ($u3 + 0.6)}] [expr {$nmos_top + 1.45}]
        draw::rect m2 [expr {$side * ($u3 + 0.4)}] [expr {$nmos_top + 1.3}] [expr {$side * $edge}] [expr {$nmos_top + 1.6}]

        # b from the channel lane
        set x [expr {$side * $u1}]
        apply $stack $x [expr {$nmos_top + 1.1}] via3
        draw::rect m4 [expr {$x - 0.3}] [expr {$lane_b - 0.3}] [expr {$x + 0.3}] [expr {$nmos_top + 1.4}]
        apply $via via3 $x $lane_b
    }
    draw::rect m3 [expr {-[lindex $columns 0] - 0.3}] [expr {$lane_b - 0.3}] \
        [expr {[lindex $columns 0] + 0.3}] [expr {$lane_b + 0.3}]

    # b down the axis to the feed capacitor and its port
    apply $via via3 0 $lane_b
    draw::rect m4 -0.4 1.3 0.4 [expr {$lane_b + 0.3}]
    draw::rect m4 -5.5 1.3 0.4 1.9
    apply $via via3 -2.5 1.6
    draw::rect m3 -2.8 0 -2.2 1.8

    # capacitors, top plates on topmetal1
    # CB covers the mirror and switches, so its metal5 bottom plate at VSS also shields them from above
    draw::place $decoupling CB 0 36.4
    draw::place $feed CA 0 5.1
    draw::rect m5 4.1 1.0 8.4 3.6
    draw::rect m5 -8.4 1.0 -4.7 3.6
    draw::rect m6 -8.2 1.0 -3.3 3.6
    draw::rect m6 6.4 1.1 8.2 10.8
    apply $via via5 -7.21 1.81 0.62 0.62
    apply $via via5 7.21 1.81 0.62 0.62
    apply $via via4 -5.3 1.6
    draw::rect m2 [expr {-$bias_out}] 1.3 $bias_out 1.9
    foreach cut {via2 via3 via4} {
        apply $via $cut 5.0 1.6
    }

    # decoupling bottom plate to the substrate straps
    draw::rect m1 [expr {-$edge}] 0 $edge 0.8
    foreach k {0 1 2 3} {
        set y [expr {$base + (3 * $k + 0.5) * $pitch}]
        foreach side {-1 1} {
            apply $stack [expr {$side * ($strap_in + $strap_out) / 2.0}] $y via4
        }
    }

    # ports
    set port {{name layer x0 y0 x1 y1} {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        select area label
        port make
        select clear
    }}
    apply $port IBIAS m2 [expr {-$bias_out}] 0 [expr {-$bias_in}] 0.6
    apply $port TAIL m3 -4.0 [expr {$top - 1.0}] 4.0 $top
    apply $port A m2 [expr {-$edge}] [expr {$lane_a - 0.2}] [expr {-$edge + 0.8}] [expr {$lane_a + 0.2}]
    apply $port B m3 -2.8 0 -2.2 0.6
    apply $port TE1 m2 [expr {$edge - 0.8}] [expr {$nmos_top + 1.3}] $edge [expr {$nmos_top + 1.6}]
    apply $port TE0 m2 [expr {-$edge}] [expr {$nmos_top + 1.3}] [expr {-$edge + 0.8}] [expr {$nmos_top + 1.6}]
    apply $port VDD m1 [expr {-$edge}] $supply [expr {-$edge + 1.0}] [expr {$supply + 0.6}]
    apply $port VSS m1 [expr {-$edge}] 0 [expr {-$edge + 1.0}] 0.8
    foreach {name offset} $cb_lines {
        set y [expr {$channel + $offset}]
        apply $port $name m4 [expr {-$edge}] $y [expr {-$edge + 0.8}] [expr {$y + 0.4}]
    }

    select top cell
}
