namespace eval tx_core {
    variable layout_dir [file dirname [file normalize [info script]]]
    variable ports {IBIAS A B K KB CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 TP TN OUTP OUTN VDD VSS}
}

foreach block {draw decap tail_mirror osc_core cap_bank} {
    source [file join $tx_core::layout_dir $block.tcl]
}

namespace eval tx_core {
    namespace import ::draw::*

    # block origins on the axis, decoupling at the bottom, then mirror, core and bank (um)
    variable mirror_y [expr {[decap::height] + 3.0}]
    variable core_y [expr {$mirror_y + 74.9}]
    variable bank_y [expr {$mirror_y + 107.6}]

    variable left -46.0
    variable right 46.0
    variable top [expr {$mirror_y + 338.0}]

    # supply straps, Metal4, VSS on the TP side and VDD on the TN side
    variable strap_in 42.2
    variable strap_out 43.8

    # the legs' VSS return, Metal2 to Metal4 from the mirror's Metal1 straps to the block edges
    variable return_in 20.7
    variable return_out 41.5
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

proc tx_core::draw_tail {} {
    variable mirror_y
    variable core_y
    set y0 [expr {$mirror_y + 62.3}]
    set y1 [expr {$mirror_y + 57.6}]
    set y2 [expr {$core_y - 8.1}]
    rect m3 -4.0 $y0 4.0 $y2
    rect m2 -4.0 $y1 4.0 $y2
    rect via2 -3.9 [expr {$y1 + 0.1}] 3.9 [expr {$y2 - 0.1}]
    rect m2 -0.6 $y2 0.6 [expr {$core_y - 7.1}]
}

# TAIL: Metal3 and Metal4 over the mirror's tail bus on the mirror's side of the Via2 array that
# joins it to the core, Metal2 on the core's side. Nothing else may join them, so that the
# planted tail fault, which removes that array, leaves the two apart.
# The mirror's channel switches and their CB lines sit between the tail bus and the top edge, so
# the plates cover the tail bus, the riser on the axis and the band above the channel switches;
# Metal4 on the riser breaks where the CB0 line crosses the axis.
proc tx_core::draw_tail_plates {} {
    variable mirror_y
    variable core_y
    set bus [expr {$mirror_y + 56.65}]
    set top [expr {$mirror_y + 63.3}]
    foreach {x1 y1 x2 y2} [list -13.6 $bus 13.6 [expr {$bus + 1.2}] -13.6 [expr {$mirror_y + 61.65}] 13.6 $top] {
        rect m3 $x1 $y1 $x2 $y2
        rect m4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    rect m3 -4.0 $bus 4.0 $top
    foreach {y1 y2} [list $bus [expr {$mirror_y + 60.6}] [expr {$mirror_y + 61.7}] $top] {
        rect m4 -4.0 $y1 4.0 $y2
        rect via3 -3.9 [expr {$y1 + 0.1}] 3.9 [expr {$y2 - 0.1}]
    }
    rect m2 -4.0 [expr {$core_y - 8.2}] 4.0 [expr {$core_y - 7.5}]
}

# TP and TN: TopMetal2 rails from the coil ports down to the core, where they meet the core's own,
# stitched by TopVia2 to the TopMetal1 rails of the bank and the jogs between bank and core. A rail
# stays under the 30 um that TopMetal2 may have without slits.
proc tx_core::draw_tank {} {
    variable core_y
    variable bank_y
    variable top
    set reach 33.9
    foreach s {-1 1} {
        # TopMetal1 jog from the core's wire (4 to 8 um off the axis) to the bank's rail (8 to 12)
        rect m6 [expr {$s * 4.0}] [expr {$core_y + 22.1}] [expr {$s * 12.0}] [expr {$bank_y + 1.0}]

        rect m7 [expr {$s * 4.0}] [expr {$core_y + 20.0}] [expr {$s * $reach}] $top
        rect via6 [expr {$s * 4.0}] [expr {$core_y + 23.8}] [expr {$s * 12.0}] [expr {$bank_y + 1.0}]
        rect via6 [expr {$s * 8.0}] [expr {$bank_y + 2.1}] [expr {$s * 11.0}] \
            [expr {$bank_y + $cap_bank::rail_top - 3.0}]
    }
    pin TP m7 -$reach [expr {$top - 1.0}] -4.0 $top
    pin TN m7 4.0 [expr {$top - 1.0}] $reach $top
}

proc tx_core::draw_supplies {} {
    variable mirror_y
    variable core_y
    variable bank_y
    variable left
    variable right
    variable strap_in
    variable strap_out
    set a [expr {$strap_in + 0.1}]
    set b [expr {$strap_out - 0.1}]
    set bus_bottom [expr {[decap::mim_top] + 0.8}]
    set bus_top [decap::height]

    # VSS: the decoupling's bottom plates, mirror's bottom rail, the core's substrate ring and the bank's bar
    rect m4 -$strap_out 0.4 -$strap_in [expr {$bank_y + 2.6}]
    rect via4 -$b 1.0 -$a [expr {$bus_bottom - 0.5}]
    rect m1 -$strap_out $mirror_y -27.2 [expr {$mirror_y + 0.8}]
    stack 1 4 -$b [expr {$mirror_y + 0.05}] -$a [expr {$mirror_y + 0.75}]
    rect m1 -$strap_out [expr {$core_y - 0.4}] [expr {0.2 - $osc_core::edge}] [expr {$core_y + 0.4}]
    stack 1 4 -$b [expr {$core_y - 0.35}] -$a [expr {$core_y + 0.35}]
    rect m2 -$strap_out [expr {$bank_y + 1.8}] -37.05 [expr {$bank_y + 2.6}]
    stack 2 4 -$b [expr {$bank_y + 1.85}] -$a [expr {$bank_y + 2.55}]

    # VDD: the decoupling's top plates, mirror's top rail, SW1's well tap in the core and the bank's bar
    rect m4 $strap_in 0.4 $strap_out [expr {$bank_y + 1.2}]
    rect via4 [expr {$decap::vdd_in + 0.1}] 1.0 $b [expr {$bus_bottom - 1.0}]
    rect m1 27.2 [expr {$mirror_y + 62.45}] $strap_out [expr {$mirror_y + 63.05}]
    stack 1 4 $a [expr {$mirror_y + 62.5}] $b [expr {$mirror_y + 63.0}]
    rect m4 -3.2 [expr {$core_y + 22.7}] -2.7 [expr {$core_y + 26.1}]
    rect m4 -3.2 [expr {$core_y + 25.1}] $strap_out [expr {$core_y + 26.1}]
    rect m2 37.05 [expr {$bank_y + 0.4}] $strap_out [expr {$bank_y + 1.2}]
    stack 2 4 $a [expr {$bank_y + 0.45}] $b [expr {$bank_y + 1.15}]

    # one pin of each supply at either side edge of the decoupling
    foreach {edge inner} [list $left [expr {$left + 0.8}] $right [expr {$right - 0.8}]] {
        pin VSS m5 $edge [expr {$bus_bottom + 0.5}] $inner [expr {$bus_top - 0.5}]
        pin VDD m6 $edge [expr {$bus_bottom - 10.0}] $inner [expr {$bus_bottom - 1.0}]
    }
}

# The legs return their current to the decoupling's VSS bus on Metal2 to Metal4 over the mirror's
# Metal1 straps and out to the block edges. Vias keep clear of the mirror's own stacks on those
# straps, and on the TP side the strap crosses the IBIAS and B wires below the mirror on Metal4 alone.
proc tx_core::draw_returns {} {
    variable mirror_y
    variable return_in
    variable return_out
    set bus_top [decap::height]
    set foot [expr {$bus_top - 5.0}]
    set head [expr {$mirror_y + 49.9}]
    set spans_in_mirror {0.1 19.35 20.55 28.35 29.55 37.35 38.55 46.35 47.55 49.8}
    foreach s {-1 1} {
        set x1 [expr {$s * $return_in}]
        set x2 [expr {$s * $return_out}]
        rect m4 $x1 $foot $x2 $head
        if {$s > 0} {
            set spans [list $foot $head]
        } else {
            set spans [list $foot $bus_top $mirror_y $head]
        }
        foreach {y1 y2} $spans {
            rect m2 $x1 $y1 $x2 $y2
            rect m3 $x1 $y1 $x2 $y2
        }

        # via arrays only above the bus, whose own arrays are the decoupling's
        foreach {y1 y2} $spans_in_mirror {
            set low [expr {$mirror_y + $y1}]
            if {$s > 0 && $y1 < 1.0} {
                set low [expr {$bus_top + 0.1}]
            }
            stack 2 4 [expr {$s * ($return_in + 0.1)}] $low [expr {$s * ($return_out - 0.1)}] [expr {$mirror_y + $y2}]
            rect via1 [expr {$s * 20.8}] [expr {$mirror_y + $y1}] [expr {$s * 21.5}] [expr {$mirror_y + $y2}]
        }
        rect via1 [expr {$s * 22.2}] [expr {$mirror_y + 0.1}] [expr {$s * 26.9}] [expr {$mirror_y + 0.7}]
    }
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
        rect m5 $edge [expr {$core_y + 14.1}] [expr {$s * $osc_core::edge}] [expr {$core_y + 16.1}]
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

    # bias and B leave below the mirror to the TP side edge
    set yi [expr {[decap::height] + 0.7}]
    set yb [expr {[decap::height] + 1.5}]
    rect m2 -20.1 $yi -19.5 [expr {$mirror_y + 0.6}]
    rect m2 $left $yi -19.5 [expr {$yi + 0.6}]
    pin IBIAS m2 $left $yi [expr {$left + 0.8}] [expr {$yi + 0.6}]
    rect m3 -2.8 $yb -2.2 [expr {$mirror_y + 0.6}]
    rect m3 $left $yb -2.2 [expr {$yb + 0.6}]
    pin B m3 $left $yb [expr {$left + 0.8}] [expr {$yb + 0.6}]
}

proc draw_tx_core {} {
    draw_decap
    draw_tail_mirror
    draw_osc_core
    draw_cap_bank
    cellname create tx_core
    load tx_core
    draw::place decap XDECAP 0.0 0.0
    draw::place tail_mirror XMIRROR 0.0 $tx_core::mirror_y
    draw::place osc_core XCORE 0.0 $tx_core::core_y
    draw::place cap_bank XBANK 0.0 $tx_core::bank_y
    tx_core::draw_tail
    tx_core::draw_tail_plates
    tx_core::draw_tank
    tx_core::draw_supplies
    tx_core::draw_returns
    tx_core::draw_signals
    select top cell
    return tx_core
}
