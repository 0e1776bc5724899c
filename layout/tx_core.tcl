namespace eval tx_core {
    variable layout_dir [file dirname [file normalize [info script]]]
    variable ports {IBIAS A B K KB CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 TP TN OUTP OUTN VDD VSS}

    # block origins on the axis, mirror at the bottom, bank at the top (um)
    variable mirror_y 0.0
    variable core_y 74.9
    variable bank_y 107.6

    variable left -46.0
    variable right 46.0
    variable top 338.0

    # supply straps, Metal4, VSS on the TP side and VDD on the TN side
    variable strap_in 42.2
    variable strap_out 43.8
}

foreach block {tail_mirror osc_core cap_bank} {
    source [file join $tx_core::layout_dir $block.tcl]
}

proc tx_core::um {v} {
    return [format "%.3fum" [expr {round($v / 0.005) * 0.005}]]
}

proc tx_core::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc tx_core::pin {name layer x1 y1 x2 y2} {
    variable ports
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# Vias from Metal<from> up to Metal<to> over the box, each contact painted over the whole box.
proc tx_core::stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc tx_core::place {cell name y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 [um $y]
    identify $name
}

proc tx_core::draw_tail {} {
    variable mirror_y
    variable core_y
    set y0 [expr {$mirror_y + 62.3}]
    set y1 [expr {$core_y - 10.1}]
    set y2 [expr {$core_y - 8.1}]
    rect m3 -4.0 $y0 4.0 $y2
    rect m2 -4.0 $y1 4.0 $y2
    rect via2 -3.9 [expr {$y1 + 0.1}] 3.9 [expr {$y2 - 0.1}]
    rect m2 -0.6 $y2 0.6 [expr {$core_y - 7.1}]
}

proc tx_core::draw_tank {} {
    variable core_y
    variable bank_y
    variable top
    foreach s {-1 1} {
        # TopMetal1 jog from the core's wire (4 to 8 um off the axis) to the bank's rail (8 to 12)
        rect m6 [expr {$s * 4.0}] [expr {$core_y + 22.1}] [expr {$s * 12.0}] [expr {$bank_y + 1.0}]

        # TopMetal2 to the coil port at the top edge, on the rail's last 22 um
        rect m7 [expr {$s * 8.0}] [expr {$bank_y + 192.4}] [expr {$s * 12.0}] $top
        stack 6 7 [expr {$s * 8.4}] [expr {$bank_y + 192.8}] [expr {$s * 11.6}] [expr {$bank_y + 214.4}]
    }
    pin TP m7 -12.0 [expr {$top - 1.0}] -8.0 $top
    pin TN m7 8.0 [expr {$top - 1.0}] 12.0 $top
}

proc tx_core::draw_supplies {} {
    variable mirror_y
    variable core_y
    variable bank_y
    variable strap_in
    variable strap_out
    set a [expr {$strap_in + 0.1}]
    set b [expr {$strap_out - 0.1}]

    # VSS: mirror's bottom rail, the core's substrate ring and the bank's bar
    rect m4 -$strap_out $mirror_y -$strap_in [expr {$bank_y + 2.6}]
    rect m1 -$strap_out $mirror_y -27.2 [expr {$mirror_y + 0.8}]
    stack 1 4 -$b [expr {$mirror_y + 0.05}] -$a [expr {$mirror_y + 0.75}]
    rect m1 -$strap_out [expr {$core_y - 0.4}] -36.9 [expr {$core_y + 0.4}]
    stack 1 4 -$b [expr {$core_y - 0.35}] -$a [expr {$core_y + 0.35}]
    rect m2 -$strap_out [expr {$bank_y + 1.8}] -37.05 [expr {$bank_y + 2.6}]
    stack 2 4 -$b [expr {$bank_y + 1.85}] -$a [expr {$bank_y + 2.55}]
    pin VSS m4 -$strap_out [expr {$mirror_y + 2.0}] -$strap_in [expr {$mirror_y + 3.0}]

    # VDD: mirror's top rail, SW1's well tap in the core and the bank's bar
    rect m4 $strap_in [expr {$mirror_y + 62.2}] $strap_out [expr {$bank_y + 1.2}]
    rect m1 27.2 [expr {$mirror_y + 62.45}] $strap_out [expr {$mirror_y + 63.05}]
    stack 1 4 $a [expr {$mirror_y + 62.5}] $b [expr {$mirror_y + 63.0}]
    rect m4 -3.2 [expr {$core_y + 22.7}] -2.7 [expr {$core_y + 26.1}]
    rect m4 -3.2 [expr {$core_y + 25.1}] $strap_out [expr {$core_y + 26.1}]
    rect m2 37.05 [expr {$bank_y + 0.4}] $strap_out [expr {$bank_y + 1.2}]
    stack 2 4 $a [expr {$bank_y + 0.45}] $b [expr {$bank_y + 1.15}]
    pin VDD m4 $strap_in [expr {$mirror_y + 64.0}] $strap_out [expr {$mirror_y + 65.0}]
}

proc tx_core::draw_signals {} {
    variable mirror_y
    variable core_y
    variable bank_y
    variable left
    variable right

    # A: the core's quench switch at the axis, then down the TP side to the mirror's SW2 gates
    set ya [expr {$core_y + 27.6}]
    rect m2 -0.3 [expr {$core_y + 22.6}] 0.3 [expr {$ya + 0.8}]
    rect m3 -0.4 $ya 0.4 [expr {$ya + 0.8}]
    rect via2 -0.3 [expr {$ya + 0.1}] 0.3 [expr {$ya + 0.7}]
    rect m3 $left $ya 0.4 [expr {$ya + 0.8}]
    rect m3 -40.5 [expr {$mirror_y + 51.0}] -39.7 [expr {$ya + 0.8}]
    rect m3 -40.5 [expr {$mirror_y + 51.0}] -29.2 [expr {$mirror_y + 51.7}]
    rect m2 -29.9 [expr {$mirror_y + 51.15}] -27.0 [expr {$mirror_y + 51.55}]
    rect m2 -29.9 [expr {$mirror_y + 51.0}] -29.2 [expr {$mirror_y + 51.7}]
    rect via2 -29.8 [expr {$mirror_y + 51.1}] -29.3 [expr {$mirror_y + 51.6}]
    pin A m3 $left $ya [expr {$left + 0.8}] [expr {$ya + 0.8}]

    # kick drives from the core's top edge out to the sides, Metal5
    set yk [expr {$core_y + 23.7}]
    foreach {s name edge} [list -1 K $left 1 KB $right] {
        rect m5 [expr {$s * 10.3}] [expr {$core_y + 22.5}] [expr {$s * 12.0}] [expr {$yk + 1.0}]
        rect m5 $edge $yk [expr {$s * 10.3}] [expr {$yk + 1.0}]
        pin $name m5 $edge $yk [expr {$edge - $s * 0.8}] [expr {$yk + 1.0}]
    }

    # antenna outputs, Metal5 from the core's sides
    foreach {s name edge} [list -1 OUTP $left 1 OUTN $right] {
        rect m5 $edge [expr {$core_y + 14.1}] [expr {$s * 37.1}] [expr {$core_y + 16.1}]
        pin $name m5 $edge [expr {$core_y + 14.1}] [expr {$edge - $s * 0.8}] [expr {$core_y + 16.1}]
    }

    # bank codes leave at the TP side, Metal2
    foreach {name y1 y2} {CB1 23.16 23.45 CB0 45.98 46.27 FE0 58.83 59.12 FE1 72.23 72.52
                          FE2 97.03 97.32 FE3 117.58 117.87 FE4 129.6 129.89 FE5 151.63 151.92
                          FE6 169.98 170.27 FE7 180.98 181.27 FE8 200.96 201.25} {
        rect m2 $left [expr {$bank_y + $y1}] -36.8 [expr {$bank_y + $y2}]
        pin $name m2 $left [expr {$bank_y + $y1}] [expr {$left + 0.8}] [expr {$bank_y + $y2}]
    }

    # channel codes down the TP edge on Metal4 and into the mirror's channel switches on Metal5,
    # which crosses the VSS strap
    foreach {name y1 x} {CB1 23.16 -45.6 CB0 45.98 -44.75} {
        set ypin [expr {$bank_y + $y1}]
        set ymirror [expr {$mirror_y + [dict get {CB1 60.25 CB0 60.95} $name]}]
        rect m2 [expr {$x - 0.3}] [expr {$ypin - 0.1}] [expr {$x + 0.3}] [expr {$ypin + 0.39}]
        stack 2 4 [expr {$x - 0.1}] [expr {$ypin + 0.0}] [expr {$x + 0.1}] [expr {$ypin + 0.29}]
        rect m3 [expr {$x - 0.25}] [expr {$ypin - 0.1}] [expr {$x + 0.25}] [expr {$ypin + 0.39}]
        rect m4 [expr {$x - 0.25}] [expr {$ymirror - 0.05}] [expr {$x + 0.25}] [expr {$ypin + 0.39}]
        rect m5 [expr {$x - 0.2}] $ymirror -27.3 [expr {$ymirror + 0.4}]
        rect via4 [expr {$x - 0.1}] [expr {$ymirror + 0.1}] [expr {$x + 0.1}] [expr {$ymirror + 0.3}]
        rect via4 -27.7 [expr {$ymirror + 0.1}] -27.5 [expr {$ymirror + 0.3}]
        rect m4 -27.9 $ymirror -27.0 [expr {$ymirror + 0.4}]
    }
    # tail codes out to the sides, bias and B at the mirror's bottom edge
    rect m2 $left [expr {$mirror_y + 57.55}] -27.0 [expr {$mirror_y + 57.85}]
    pin TE0 m2 $left [expr {$mirror_y + 57.55}] [expr {$left + 0.8}] [expr {$mirror_y + 57.85}]
    rect m2 27.0 [expr {$mirror_y + 57.55}] $right [expr {$mirror_y + 57.85}]
    pin TE1 m2 [expr {$right - 0.8}] [expr {$mirror_y + 57.55}] $right [expr {$mirror_y + 57.85}]
    pin IBIAS m2 -20.1 $mirror_y -19.5 [expr {$mirror_y + 0.6}]
    pin B m3 -2.8 $mirror_y -2.2 [expr {$mirror_y + 0.6}]
}

proc draw_tx_core {} {
    draw_tail_mirror
    draw_osc_core
    draw_cap_bank
    cellname create tx_core
    load tx_core
    tx_core::place tail_mirror XMIRROR $tx_core::mirror_y
    tx_core::place osc_core XCORE $tx_core::core_y
    tx_core::place cap_bank XBANK $tx_core::bank_y
    tx_core::draw_tail
    tx_core::draw_tank
    tx_core::draw_supplies
    tx_core::draw_signals
    select top cell
    return tx_core
}
