source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval cap_bank {
    namespace import ::draw::*

    # capacitor of each switched pair in um, w along x and l along y, by node tag; a channel's
    # bits 6, 5 and 4 are 4, 2 and 1 copies of its unit cell, so they share one size
    variable size
    array set size {
        CF  {2.07 2.07}
        C1  {21.66 21.66}
        C0  {18.08 18.08}
        F0  {2.29 2.29}
        F1  {2.94 2.94}
        F2  {3.81 3.81}
        F3  {5.48 4.6}
        F4  {9.88 4.6}
        F7  {2.05 2.05}
        F8  {2.65 2.65}
        F9  {3.42 3.42}
        F10 {4.34 4.6}
        F11 {7.72 4.6}
        F14 {1.87 1.87}
        F15 {2.42 2.42}
        F16 {3.11 3.11}
        F17 {4.44 3.7}
        F18 {6.26 4.6}
    }
    foreach {copy unit} {F5 F4 F6 F4 F12 F11 F13 F11 F19 F18 F20 F18} {
        set size($copy) $size($unit)
    }

    # room kept for each slot, so that a re-sized capacitor leaves the rails, the axis column and
    # the other slots in place; every fine slot is as tall as its switch and pull devices
    variable room
    array set room {
        CF {14.05 14.05}
        C1 {24.65 24.65}
        C0 {19.9 19.9}
        F  {12.0 4.95}
    }

    # switched pairs from the bottom edge up: control, node tag, copies, switch fingers a copy
    variable bits {
        CB1  C1  1 80
        CB0  C0  1 60
        FE0  F0  1 4
        FE1  F1  1 4
        FE2  F2  1 4
        FE3  F3  1 4
        FE4  F4  1 4
        FE5  F5  2 4
        FE6  F6  4 4
        FE7  F7  1 4
        FE8  F8  1 4
        FE9  F9  1 4
        FE10 F10 1 4
        FE11 F11 1 4
        FE12 F12 2 4
        FE13 F13 4 4
        FE14 F14 1 4
        FE15 F15 1 4
        FE16 F16 1 4
        FE17 F17 1 4
        FE18 F18 1 4
        FE19 F19 2 4
        FE20 F20 4 4
    }

    variable ports {TP TN CB1 CB0 FE20 FE19 FE18 FE17 FE16 FE15 FE14 FE13 FE12 FE11 FE10 FE9 FE8 FE7
                    FE6 FE5 FE4 FE3 FE2 FE1 FE0 VDD VSS}

    # axis column, x of the TN side (the TP side is its mirror image)
    variable pmos_x 1.44
    variable well_x 2.65
    variable tap_x1 3.0
    variable tap_x2 3.4
    variable pull_x 4.155
    variable switch_x 4.2
    variable pitch 0.51
    variable column_x1 9.6
    variable column_x2 10.4
    # the MIM edges sit 1.0 um beyond the node column because via4 must stay 0.81 um from any
    # MIM (MIM.i)
    variable mim_x 11.4
    variable rail_x1 8.0
    variable rail_x2 12.0

    # TopMetal1 under the TopMetal2 tank rails, as wide as they are
    variable plane_x1 4.0
    variable plane_x2 33.9

    # set when the bank is drawn: top of the tank rails, the cell's top edge, and the gate line
    # of each control where it leaves at the left edge
    variable rail_top
    variable top
    variable edge
    variable gate_y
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

# One switched pair with its bottom edge at y: both capacitors, the switch halves on either side
# of the axis, the pull-downs and pull-ups, the node columns and the gate line. Returns its
# height and the spans that a copy above joins: node columns and the gate on the axis.
proc cap_bank::slot {y tag name fingers} {
    variable size
    variable room
    variable pmos_x
    variable tap_x2
    variable pull_x
    variable switch_x
    variable pitch
    variable column_x1
    variable column_x2
    variable mim_x
    variable rail_x1
    variable edge

    set key [expr {[string match F* $tag] ? "F" : $tag}]
    lassign $room($key) room_w room_l
    lassign $size($tag) w l
    if {$w > $room_w || $l > $room_l} {
        error "XC$tag is larger than its room of $room_w x $room_l um"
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
    set switch_y0 [snap [expr {$centre - $stack / 2.0 + 1.275}]]
    set pull_y [expr {$switch_y0 + 2.9 * ($rows - 1) + 3.0}]
    set column_y1 [expr {$switch_y0 - 0.88}]
    set column_y2 [expr {$pull_y + 0.805}]

    set switch_cell [device sg13_lv_nmos w 2 l 0.13 nf $per_row \
            guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
    set pull_down [device sg13_lv_nmos w 2 l 0.13 nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 100]
    set pull_up [device sg13_lv_pmos w 0.5 l 1 nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 100]

    foreach side {-1 1} suffix {P N} {
        # capacitor, top plate on the tank rail
        place [device cap_cmim w $w l $l] XC${name}$suffix [expr {$side * ($mim_x + $w / 2.0)}] $centre
        side_rect $side m6 $rail_x1 [expr {$centre - $l / 2.0 + 0.2}] \
                [expr {$mim_x + 1.2}] [expr {$centre + $l / 2.0 - 0.2}]
        set plate_y1 [expr {$centre - $l / 2.0 - 0.6}]
        set plate_y2 [expr {$centre + $l / 2.0 + 0.6}]

        # switch half
        for {set row 0} {$row < $rows} {incr row} {
            set row_y [expr {$switch_y0 + 2.9 * $row}]
            place $switch_cell XMS${name}_${suffix}$row \
                    [expr {$side * ($switch_x + $pitch * $per_row / 2.0)}] $row_y
            for {set k 0} {$k <= $per_row} {incr k} {
                set x [expr {$side * ($switch_x + $pitch * $k)}]
                if {($k % 2 == 0) == ($side > 0)} {
                    column_via $x [expr {$row_y - 0.69}]
                } else {
                    column_via $x [expr {$row_y + 0.39}]
                }
            }
        }

        # pull-down and pull-up
        place $pull_down XMD${name}$suffix [expr {$side * $pull_x}] $pull_y
        place $pull_up XMU${name}$suffix [expr {$side * $pmos_x}] [expr {$pull_y + 0.75}]
        side_rect $side m1 [expr {$tap_x2 + 0.03}] [expr {$pull_y - 1.025}] \
                [expr {$pull_x - 0.25}] [expr {$pull_y + 0.835}]
        side_rect $side m1 0.35 [expr {$pull_y + 0.475}] [expr {$pmos_x - 0.56}] [expr {$pull_y + 0.835}]
        foreach x [list [expr {$pmos_x + 0.69}] [expr {$pull_x + 0.255}]] {
            side_rect $side via1 [expr {$x - 0.1}] [expr {$pull_y + 0.555}] \
                    [expr {$x + 0.1}] [expr {$pull_y + 0.755}]
        }
        side_rect $side m2 [expr {$pmos_x + 0.54}] [expr {$pull_y + 0.555}] $column_x2 [expr {$pull_y + 0.755}]

        # node column from the metal3 straps up to the bottom plate
        side_rect $side m4 $column_x1 $column_y1 $column_x2 $column_y2
        side_rect $side m3 $column_x1 [expr {$pull_y + 0.505}] $column_x2 [expr {$pull_y + 0.805}]
        foreach layer {via2 via3} {
            side_rect $side $layer 9.7 [expr {$pull_y + 0.555}] 10.3 [expr {$pull_y + 0.755}]
        }
        for {set row 0} {$row < $rows} {incr row} {
            set row_y [expr {$switch_y0 + 2.9 * $row}]
            if {$side > 0} {
                set strap_y [expr {$row_y - 0.69}]
            } else {
                set strap_y [expr {$row_y + 0.39}]
            }
            side_rect $side via3 9.7 [expr {$strap_y - 0.1}] 10.3 [expr {$strap_y + 0.1}]
        }
        side_rect $side m5 $column_x1 $plate_y1 [expr {$mim_x - 0.5}] $plate_y2
        side_rect $side via4 9.7 [expr {max($column_y1, $plate_y1) + 0.1}] \
                10.3 [expr {min($column_y2, $plate_y2) - 0.1}]
    }

    # metal3 straps of the switch rows, TP node above, TN node below
    set reach [expr {$switch_x + $pitch * ($per_row - 1) + 0.13}]
    for {set row 0} {$row < $rows} {incr row} {
        set row_y [expr {$switch_y0 + 2.9 * $row}]
        rect m3 -$column_x2 [expr {$row_y + 0.2}] $reach [expr {$row_y + 0.58}]
        rect m3 -$reach [expr {$row_y - 0.88}] $column_x2 [expr {$row_y - 0.5}]
        rect m2 -[expr {$switch_x + 0.2}] [expr {$row_y + 0.98}] [expr {$switch_x + 0.2}] [expr {$row_y + 1.27}]
    }

    # gate line out to the left edge, tied to every switch row on the axis
    set gate_y1 [expr {$switch_y0 + 0.98}]
    set gate_y2 [expr {$pull_y + 1.27}]
    rect m2 -0.15 $gate_y1 0.15 $gate_y2
    rect m2 -$edge [expr {$pull_y + 0.98}] [expr {$pull_x + 0.1}] $gate_y2

    return [dict create height $height column [list $column_y1 $column_y2] gate [list $gate_y1 $gate_y2] \
            line [list [expr {$pull_y + 0.98}] $gate_y2]]
}

proc draw_cap_bank {} {
    namespace upvar cap_bank size size room room bits bits mim_x mim_x rail_x1 rail_x1 rail_x2 rail_x2 \
            well_x well_x tap_x1 tap_x1 tap_x2 tap_x2 column_x1 column_x1 column_x2 column_x2 \
            plane_x1 plane_x1 plane_x2 plane_x2 edge edge gate_y gate_y

    if {[lsearch [cellname list allcells] cap_bank] >= 0} {
        cellname delete cap_bank
    }
    cellname create cap_bank
    load cap_bank

    # cell edge from the widest slot
    set widest 0.0
    foreach key [array names room] {
        set widest [expr {max($widest, [lindex $room($key) 0])}]
    }
    set edge [cap_bank::snap [expr {$mim_x + $widest + 1.0}]]

    # supply bars along the bottom edge
    draw::rect m2 -$edge 0.4 $edge 1.2
    draw::rect m2 -$edge 1.8 $edge 2.6
    draw::rect via1 -0.25 0.5 0.25 1.1
    foreach side {-1 1} {
        cap_bank::side_rect $side via1 3.05 1.9 3.35 2.5
    }

    # Copies of one bit share their switched nodes: the node columns of each copy reach the
    # next on Metal4 across the gap, and the gates join on the axis. Only the first copy's gate
    # line carries the pin, but every copy draws its own so that each node sees the same wiring.
    set y 3.4
    set bank_y1 $y
    array unset gate_y
    foreach {control tag copies fingers} $bits {
        for {set copy 0} {$copy < $copies} {incr copy} {
            set name [expr {$copies > 1 ? "${tag}_$copy" : $tag}]
            set drawn [cap_bank::slot $y $tag $name $fingers]
            if {$copy == 0} {
                set gate_y($control) [dict get $drawn line]
                lassign $gate_y($control) y1 y2
                cap_bank::pin $control m2 -$edge $y1 [expr {0.5 - $edge}] $y2
            } else {
                foreach side {-1 1} {
                    cap_bank::side_rect $side m4 $column_x1 [lindex [dict get $below column] 1] \
                            $column_x2 [lindex [dict get $drawn column] 0]
                }
                draw::rect m2 -0.15 [lindex [dict get $below gate] 1] 0.15 [lindex [dict get $drawn gate] 0]
            }
            set below $drawn
            set y [expr {$y + [dict get $drawn height] + 0.8}]
        }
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
    lassign $size(CF) w l
    lassign $room(CF) room_w room_l
    if {$w > $room_w || $l > $room_l} {
        error "XCF is larger than its room of $room_w x $room_l um"
    }
    set centre [expr {round(($rail_top + 1.6 + $room_l / 2.0) * 100.0) / 100.0}]
    set mim_y [expr {$centre - $l / 2.0}]
    draw::place [draw::device cap_cmim w $w l $l] XCF 0 $centre
    set cap_bank::top [expr {$rail_top + 1.5 + $room_l}]

    # the TN rail stops 1.8 um below the top plate to keep the TopMetal1 space
    # of 1.64 um, and reaches the bottom plate through TopVia1
    draw::rect m5 0 $y $rail_x2 $mim_y
    draw::rect via5 [expr {$rail_x1 + 0.4}] [expr {$rail_top - 2.6}] \
            [expr {$rail_x2 - 0.4}] [expr {$rail_top - 0.4}]
    draw::rect m6 -$rail_x2 [expr {$rail_top - 2.0}] [expr {$w / 2.0}] [expr {$mim_y + $l}]

    # tank rails down to the bottom edge, as TopMetal1 planes under the TopMetal2 rails
    foreach side {-1 1} {
        cap_bank::side_rect $side m6 $plane_x1 0 $plane_x2 $rail_top
    }
    cap_bank::pin TP m6 -$rail_x2 0 -$rail_x1 1.0
    cap_bank::pin TN m6 $rail_x1 0 $rail_x2 1.0
    cap_bank::pin VDD m2 -$edge 0.4 [expr {0.5 - $edge}] 1.2
    cap_bank::pin VSS m2 -$edge 1.8 [expr {0.5 - $edge}] 2.6

    select top cell
}
