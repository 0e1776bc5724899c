source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval cap_bank {
    namespace import ::draw::*

    # capacitor sizes in um, w along x and l along y, by schematic instance
    variable size
    array set size {
        XCF   {8.8 8.8}
        XCC0P {18.2 18.2}
        XCC0N {18.2 18.2}
        XCC1P {21.8 21.8}
        XCC1N {21.8 21.8}
        XCF0P {6.6 6.6}
        XCF0N {6.6 6.6}
        XCF1P {6.6 13.2}
        XCF1N {6.6 13.2}
        XCF2P {6.6 26.4}
        XCF2N {6.6 26.4}
        XCF3P {5.8 5.8}
        XCF3N {5.8 5.8}
        XCF4P {5.8 11.6}
        XCF4N {5.8 11.6}
        XCF5P {5.8 23.2}
        XCF5N {5.8 23.2}
        XCF6P {5.2 5.2}
        XCF6N {5.2 5.2}
        XCF7P {5.2 10.4}
        XCF7N {5.2 10.4}
        XCF8P {5.2 20.8}
        XCF8N {5.2 20.8}
    }

    # room kept for each slot, 15 % above the sizes first drawn, so that a
    # re-sized capacitor leaves the rails, the axis column and the other slots
    # in place
    variable room
    array set room {
        XCF {14.05 14.05}
        C1  {24.65 24.65}
        C0  {19.9 19.9}
        F0  {7.6 7.6}
        F1  {7.6 15.2}
        F2  {7.6 30.4}
        F3  {6.7 6.7}
        F4  {6.7 13.35}
        F5  {6.7 26.7}
        F6  {6.0 6.0}
        F7  {6.0 12.0}
        F8  {6.0 23.95}
    }

    # switched pairs from the bottom edge up: control, node tag, switch fingers
    variable bits {
        CB1 C1 80
        CB0 C0 60
        FE0 F0 4
        FE1 F1 8
        FE2 F2 16
        FE3 F3 4
        FE4 F4 8
        FE5 F5 16
        FE6 F6 4
        FE7 F7 8
        FE8 F8 16
    }

    variable ports {TP TN CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 VDD VSS}

    # top of the tank rails, set when the bank is drawn
    variable rail_top
}

proc cap_bank::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# same rectangle on the TP side (side -1) or the TN side (side 1)
proc cap_bank::side_rect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

proc cap_bank::pin {name layer x1 y1 x2 y2} {
    variable ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make [expr {[lsearch $ports $name] + 1}]
    select clear
}

# via stack on one contact column of a switch, up to the metal3 strap
proc cap_bank::column_via {x y} {
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw_cap_bank {} {
    namespace upvar cap_bank size size room room bits bits

    if {[lsearch [cellname list allcells] cap_bank] >= 0} {
        cellname delete cap_bank
    }
    cellname create cap_bank
    load cap_bank

    # axis column, x of the TN side (the TP side is its mirror image)
    set pmos_x 1.44
    set well_x 2.65
    set tap_x1 3.0
    set tap_x2 3.4
    set pull_x 4.155
    set switch_x 4.2
    set pitch 0.51
    set column_x1 9.6
    set column_x2 10.4
    # the MIM edges sit 1.0 um beyond the node column because via4 must stay
    # 0.81 um from any MIM (MIM.i)
    set mim_x 11.4
    set rail_x1 8.0
    set rail_x2 12.0

    # cell edge from the widest slot
    set widest 0.0
    foreach key [array names room] {
        set widest [expr {max($widest, [lindex $room($key) 0])}]
    }
    set edge [cap_bank::snap [expr {$mim_x + $widest + 1.0}]]

    set pull_down [draw::device sg13_lv_nmos w 2 l 0.13 nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 100]
    set pull_up [draw::device sg13_lv_pmos w 0.5 l 1 nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 100]

    # supply bars along the bottom edge
    draw::rect m2 -$edge 0.4 $edge 1.2
    draw::rect m2 -$edge 1.8 $edge 2.6
    draw::rect via1 -0.25 0.5 0.25 1.1
    foreach side {-1 1} {
        cap_bank::side_rect $side via1 3.05 1.9 3.35 2.5
    }

    set y 3.4
    set bank_y1 $y
    foreach {control tag fingers} $bits {
        lassign $room($tag) room_w room_l
        foreach cap [list XC${tag}P XC${tag}N] {
            lassign $size($cap) w l
            if {$w > $room_w || $l > $room_l} {
                error "$cap is larger than its room of $room_w x $room_l um"
            }
        }

        # switch halves in rows of up to ten fingers
        set half [expr {$fingers / 2}]
        set per_row [expr {min($half, 10)}]
        set rows [expr {$half / $per_row}]
        if {$half % $per_row != 0 || $per_row % 2 != 0} {
            error "XMS$tag: $fingers fingers do not split into even rows"
        }
        set stack [expr {2.9 * ($rows - 1) + 5.55}]
        set height [expr {max($room_l + 1.2, $stack + 0.6)}]
        set centre [expr {round(($y + $height / 2.0) * 100.0) / 100.0}]
        set switch_y0 [cap_bank::snap [expr {$centre - $stack / 2.0 + 1.275}]]
        set pull_y [expr {$switch_y0 + 2.9 * ($rows - 1) + 3.0}]

        set switch_cell [draw::device sg13_lv_nmos w 2 l 0.13 nf $per_row \
                guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100]

        foreach side {-1 1} suffix {P N} {
            # capacitor, top plate on the rail
            set cap XC${tag}${suffix}
            lassign $size($cap) w l
            draw::place [draw::device cap_cmim w $w l $l] $cap \
                    [expr {$side * ($mim_x + $w / 2.0)}] $centre
            cap_bank::side_rect $side m6 $rail_x1 [expr {$centre - $l / 2.0 + 0.2}] \
                    [expr {$mim_x + 1.2}] [expr {$centre + $l / 2.0 - 0.2}]
            set plate_y1 [expr {$centre - $l / 2.0 - 0.6}]
            set plate_y2 [expr {$centre + $l / 2.0 + 0.6}]

            # switch half
            for {set row 0} {$row < $rows} {incr row} {
                set row_y [expr {$switch_y0 + 2.9 * $row}]
                draw::place $switch_cell XMS${tag}_${suffix}$row \
                        [expr {$side * ($switch_x + $pitch * $per_row / 2.0)}] $row_y
                for {set k 0} {$k <= $per_row} {incr k} {
                    set x [expr {$side * ($switch_x + $pitch * $k)}]
                    if {($k % 2 == 0) == ($side > 0)} {
                        cap_bank::column_via $x [expr {$row_y - 0.69}]
                    } else {
                        cap_bank::column_via $x [expr {$row_y + 0.39}]
                    }
                }
            }

            # pull-down and pull-up
            draw::place $pull_down XMD${tag}${suffix} [expr {$side * $pull_x}] $pull_y
            draw::place $pull_up XMU${tag}${suffix} [expr {$side * $pmos_x}] [expr {$pull_y + 0.75}]
            cap_bank::side_rect $side m1 [expr {$tap_x2 + 0.03}] [expr {$pull_y - 1.025}] \
                    [expr {$pull_x - 0.25}] [expr {$pull_y + 0.835}]
            cap_bank::side_rect $side m1 0.35 [expr {$pull_y + 0.475}] \
                    [expr {$pmos_x - 0.56}] [expr {$pull_y + 0.835}]
            foreach x [list [expr {$pmos_x + 0.69}] [expr {$pull_x + 0.255}]] {
                cap_bank::side_rect $side via1 [expr {$x - 0.1}] [expr {$pull_y + 0.555}] \
                        [expr {$x + 0.1}] [expr {$pull_y + 0.755}]
            }
            cap_bank::side_rect $side m2 [expr {$pmos_x + 0.54}] [expr {$pull_y + 0.555}] \
                    $column_x2 [expr {$pull_y + 0.755}]

            # node column from the metal3 straps up to the bottom plate
            set column_y1 [expr {$switch_y0 - 0.88}]
            set column_y2 [expr {$pull_y + 0.805}]
            cap_bank::side_rect $side m4 $column_x1 $column_y1 $column_x2 $column_y2
            cap_bank::side_rect $side m3 $column_x1 [expr {$pull_y + 0.505}] \
                    $column_x2 [expr {$pull_y + 0.805}]
            foreach layer {via2 via3} {
                cap_bank::side_rect $side $layer 9.7 [expr {$pull_y + 0.555}] \
                        10.3 [expr {$pull_y + 0.755}]
            }
            for {set row 0} {$row < $rows} {incr row} {
                set row_y [expr {$switch_y0 + 2.9 * $row}]
                if {$side > 0} {
                    set strap_y [expr {$row_y - 0.69}]
                } else {
                    set strap_y [expr {$row_y + 0.39}]
                }
                cap_bank::side_rect $side via3 9.7 [expr {$strap_y - 0.1}] \
                        10.3 [expr {$strap_y + 0.1}]
            }
            cap_bank::side_rect $side m5 $column_x1 $plate_y1 [expr {$mim_x - 0.5}] $plate_y2
            cap_bank::side_rect $side via4 9.7 [expr {max($column_y1, $plate_y1) + 0.1}] \
                    10.3 [expr {min($column_y2, $plate_y2) - 0.1}]
        }

        # metal3 straps of the switch rows, TP node above, TN node below
        set reach [expr {$switch_x + $pitch * ($per_row - 1) + 0.13}]
        for {set row 0} {$row < $rows} {incr row} {
            set row_y [expr {$switch_y0 + 2.9 * $row}]
            draw::rect m3 -$column_x2 [expr {$row_y + 0.2}] $reach [expr {$row_y + 0.58}]
            draw::rect m3 -$reach [expr {$row_y - 0.88}] $column_x2 [expr {$row_y - 0.5}]
            draw::rect m2 -[expr {$switch_x + 0.2}] [expr {$row_y + 0.98}] \
                    [expr {$switch_x + 0.2}] [expr {$row_y + 1.27}]
        }

        # gate line out to the left edge, tied to every switch row on the axis
        draw::rect m2 -0.15 [expr {$switch_y0 + 0.98}] 0.15 [expr {$pull_y + 1.27}]
        draw::rect m2 -$edge [expr {$pull_y + 0.98}] [expr {$pull_x + 0.1}] \
                [expr {$pull_y + 1.27}]
        cap_bank::pin $control m2 -$edge [expr {$pull_y + 0.98}] \
                [expr {0.5 - $edge}] [expr {$pull_y + 1.27}]

        set y [expr {$y + $height + 0.8}]
    }
    set bank_y2 [expr {$y - 0.8}]

    # n-well strip with its tap on the axis, substrate taps beside it
    draw::rect nwell -$well_x $bank_y1 $well_x $bank_y2
    draw::rect nsd -0.2 [expr {$bank_y1 + 0.4}] 0.2 [expr {$bank_y2 - 0.4}]
    draw::rect nsc -0.08 [expr {$bank_y1 + 0.5}] 0.08 [expr {$bank_y2 - 0.5}]
    draw::rect m1 -0.35 0.4 0.35 [expr {$bank_y2 - 0.3}]
    foreach side {-1 1} {
        cap_bank::side_rect $side psd $tap_x1 [expr {$bank_y1 + 0.4}] $tap_x2 [expr {$bank_y2 - 0.4}]
        cap_bank::side_rect $side psc 3.12 [expr {$bank_y1 + 0.5}] 3.28 [expr {$bank_y2 - 0.5}]
        cap_bank::side_rect $side m1 2.97 1.8 3.43 [expr {$bank_y2 - 0.3}]
    }

    # fixed capacitor across the axis above the rails
    set rail_top [expr {$y + 3.0}]
    set cap_bank::rail_top $rail_top
    lassign $size(XCF) w l
    lassign $room(XCF) room_w room_l
    if {$w > $room_w || $l > $room_l} {
        error "XCF is larger than its room of $room_w x $room_l um"
    }
    set centre [expr {round(($rail_top + 1.6 + $room_l / 2.0) * 100.0) / 100.0}]
    set mim_y [expr {$centre - $l / 2.0}]
    draw::place [draw::device cap_cmim w $w l $l] XCF 0 $centre

    # the TN rail stops 1.8 um below the top plate to keep the TopMetal1 space
    # of 1.64 um, and reaches the bottom plate through TopVia1
    draw::rect m5 0 $y $rail_x2 $mim_y
    draw::rect via5 [expr {$rail_x1 + 0.4}] [expr {$rail_top - 2.6}] \
            [expr {$rail_x2 - 0.4}] [expr {$rail_top - 0.4}]
    draw::rect m6 -$rail_x2 [expr {$rail_top - 2.0}] -3.0 [expr {$mim_y + 3.0}]

    # tank rails down to the bottom edge
    foreach side {-1 1} {
        cap_bank::side_rect $side m6 $rail_x1 0 $rail_x2 $rail_top
    }
    cap_bank::pin TP m6 -$rail_x2 0 -$rail_x1 1.0
    cap_bank::pin TN m6 $rail_x1 0 $rail_x2 1.0
    cap_bank::pin VDD m2 -$edge 0.4 [expr {0.5 - $edge}] 1.2
    cap_bank::pin VSS m2 -$edge 1.8 [expr {0.5 - $edge}] 2.6

    select top cell
}
