source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the pair is drawn A B / B A with its four drain buses in the channel between the rows,
# reached from above by TP and TN, while TAIL crosses the channel on the axis
namespace eval osc_core {
    namespace import ::draw::*

    # Geometry of the pair (um).
    variable g 3.0          ;# half the gap between the left and right instances, where TAIL crosses
    variable half 16.47     ;# half the width of a 64-finger instance
    variable pitch 0.51     ;# finger pitch of the generator at l = 0.13 um
    variable cell_dy 0.095  ;# the device cell's origin above its active area's centre
    variable yt 3.5         ;# centre of the top row
    variable yb -3.5        ;# centre of the bottom row
    variable ychain 11.0    ;# centre of the quench chain
    variable top 22.7       ;# top edge
    variable bottom -7.6    ;# bottom edge
    variable ring 2.66      ;# instances' outer edge to the substrate ring
    variable edge [expr {$g + 2 * $half + $ring + 0.5}]   ;# half the width of the cell
    variable ports {TP TN TAIL A K KB OUTP OUTN VDD VSS}

    # drain and source buses of the rows, and the reach of the drain aprons into the rows
    variable u1 [expr {$yt - 2.9}]
    variable u2 [expr {$yt - 1.7}]
    variable l1 [expr {$yb + 1.7}]
    variable l2 [expr {$yb + 2.9}]
    variable apron 4.5
    variable source_in 4.75
    variable source_out 5.85

    # TopMetal1 pieces over the drain aprons, kept 1.64 um apart across the channel
    variable piece_in 0.82
    variable piece_out 6.9
}

# The box and its mirror image about the axis.
proc osc_core::sym {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# A port label at a point of a shape on layer, numbered in the schematic's order.
proc osc_core::pin {name layer x y} {
    variable ports
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# One instance of the pair, its active area centred at (cx, cy), drawn from the cell
# ng (gate contacts on one side only, Metal2 only on its drains). dir is -1 where the
# drains and the gate contacts face down (top row), +1 where they face up (bottom row,
# the cell flipped). Draws its gate bar, the risers of its strips and its buses: the
# drains go on Metal2 over the gate bar to a Metal2 and Metal3 drain bus; the sources,
# which have no Metal2, go straight on Metal1 to a Metal1, Metal2 and Metal3 source bus
# on the far side, so that drains and sources share no Metal2 run.
proc osc_core::pair_instance {ng name cx cy dir} {
    variable half
    variable pitch
    variable cell_dy
    if {$dir < 0} {
        place $ng $name $cx [expr {$cy - $cell_dy}]
    } else {
        place $ng $name $cx [expr {$cy + $cell_dy}] v
    }
    # Gate bar over the poly heads, Metal1.
    rect m1 [expr {$cx - $half}] [expr {$cy + $dir * 1.11}] [expr {$cx + $half}] [expr {$cy + $dir * 1.61}]
    # Strips: odd ones are drains, even ones (both outer ones too) sources.
    for {set k 0} {$k <= 64} {incr k} {
        set x [expr {$cx + ($k - 32) * $pitch}]
        if {$k % 2} {
            rect m2 [expr {$x - 0.1}] [expr {$cy + $dir * 0.9}] [expr {$x + 0.1}] [expr {$cy + $dir * 1.8}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$cy - $dir * 0.9}] [expr {$x + 0.13}] [expr {$cy - $dir * 1.3}]
        }
    }
    bus [expr {$cx - $half}] [expr {$cy + $dir * 1.7}] [expr {$cx + $half}] [expr {$cy + $dir * 2.9}]
    source_bus [expr {$cx - $half}] [expr {$cy - $dir * 1.15}] [expr {$cx + $half}] [expr {$cy - $dir * 2.35}] $dir
}

# A source bus: Metal1 from y1 (next to the strips) to y2, Metal2 and Metal3 over the
# part 0.1 um further from the strips, Via1 and Via2 arrays between.
proc osc_core::source_bus {x1 y1 x2 y2 dir} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    rect m1 $xa $y1 $xb $y2
    set y1 [expr {$y1 - $dir * 0.1}]
    bus $xa $y1 $xb $y2
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    rect via1 [expr {$xa + 0.06}] [expr {$ya + 0.06}] [expr {$xb - 0.06}] [expr {$yb - 0.06}]
}

# A Metal2 and Metal3 bus with a Via2 array.
proc osc_core::bus {x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    rect m2 $xa $ya $xb $yb
    rect m3 $xa $ya $xb $yb
    rect via2 [expr {$xa + 0.06}] [expr {$ya + 0.06}] [expr {$xb - 0.06}] [expr {$yb - 0.06}]
}

# Via1 and Via2 stacked in a 0.3 um square centred at (x, y): Metal1 to Metal3, with
# Metal2 widened to 0.5 um across for its minimum area.
proc osc_core::via12 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Metal3 up to TopMetal1 over the box: Via3, Via4 and TopVia1, with the metal around.
proc osc_core::stack3to6 {x1 y1 x2 y2} {
    lassign [list [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]] x1 x2
    lassign [list [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]] y1 y2
    rect m3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect m4 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect m5 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via3 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2
    rect via5 $x1 $y1 $x2 $y2
}

proc osc_core::draw_pair {} {
    variable g
    variable half
    variable yt
    variable yb
    set xc [expr {$g + $half}]       ;# instance centres at +-xc
    set xo [expr {$g + 2 * $half}]   ;# outer edges of the instances at +-xo
    # 64 fingers of 2 um, gate contacts at the bottom only, no Metal2 on the cell's
    # drain strips (the even ones, which are this layout's sources).
    set ng [device sg13_lv_nmos w 2 l 0.13 nf 64 m 1 \
                guard 0 viagate 0 viadrn 0 topc 0 botc 1]
    # A B / B A: XM1 (A) top left and bottom right, XM2 (B) top right and bottom left.
    pair_instance $ng XM1A [expr {-$xc}] $yt -1
    pair_instance $ng XM2A $xc $yt -1
    pair_instance $ng XM2B [expr {-$xc}] $yb 1
    pair_instance $ng XM1B $xc $yb 1
    # The source buses run on across the axis, and a strap on the axis joins them and
    # leaves at the bottom edge as TAIL.
    source_bus -$g [expr {$yt + 1.15}] $g [expr {$yt + 2.35}] -1
    source_bus -$g [expr {$yb - 1.15}] $g [expr {$yb - 2.35}] 1
    draw_tail_strap
    variable u1
    variable u2
    variable l1
    variable l2

    # Gate straps at the outer ends, Metal3. Left: the inner one (cin) is TN, joining
    # BL's drain bus to TL's gates; the outer one (cout) is TP, joining TL's drain bus
    # to BL's gates. The right side is the mirror image with TP and TN exchanged.
    set cin [expr {$xo + 0.8}]
    set cout [expr {$xo + 1.7}]
    # Gate bar y ranges and their via rows, kept 0.25 um from the drain buses' Metal2.
    set tl_lo [list [expr {$yt - 1.61}] [expr {$yt - 1.11}] [expr {$yt - 1.30}]]
    set bl_hi [list [expr {$yb + 1.11}] [expr {$yb + 1.61}] [expr {$yb + 1.30}]]
    foreach s {-1 1} {
        set xi [expr {$s * $xo}]
        set ci [expr {$s * $cin}]
        set co [expr {$s * $cout}]
        # The top row's gate bars run out to the inner strap, the bottom row's to the
        # outer strap.
        lassign $tl_lo y1 y2 yv
        rect m1 $xi $y1 [expr {$ci + $s * 0.25}] $y2
        via12 $ci $yv
        lassign $bl_hi y1 y2 yv
        rect m1 $xi $y1 [expr {$co + $s * 0.25}] $y2
        via12 $co $yv
        # The top row's drain bus reaches the outer strap on Metal2 alone, passing
        # under the inner strap; the bottom row's reaches the inner strap.
        rect m2 $xi $u1 [expr {$co + $s * 0.25}] $u2
        rect via2 [expr {$co - 0.2}] [expr {$u1 + 0.1}] [expr {$co + 0.2}] [expr {$u2 - 0.1}]
        rect m2 $xi $l1 [expr {$ci + $s * 0.25}] $l2
        rect via2 [expr {$ci - 0.2}] [expr {$l1 + 0.1}] [expr {$ci + 0.2}] [expr {$l2 - 0.1}]
        # The straps.
        rect m3 [expr {$ci - 0.25}] [expr {$l1 + 0.1}] [expr {$ci + 0.25}] [expr {[lindex $tl_lo 2] + 0.15}]
        rect m3 [expr {$co - 0.25}] [expr {[lindex $bl_hi 2] - 0.15}] [expr {$co + 0.25}] [expr {$u2 - 0.1}]
    }
}

# The substrate ring around the pair: VSS.
proc osc_core::draw_ring {} {
    variable g
    variable half
    variable ring
    set x1 [expr {$g + 2 * $half + $ring}]; set x2 [expr {$x1 + 0.5}]; set y1 6.5; set y2 7.0
    foreach {a b c d} [list -$x2 -$y2 $x2 -$y1  -$x2 $y1 $x2 $y2 \
                           -$x2 -$y2 -$x1 $y2   $x1 -$y2 $x2 $y2] {
        rect psd $a $b $c $d
    }
    set m 0.1
    foreach {a b c d} [list [expr {-$x2 + $m}] [expr {-$y2 + $m}] [expr {$x2 - $m}] [expr {-$y1 - $m}] \
                           [expr {-$x2 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}] \
                           [expr {-$x2 + $m}] [expr {-$y2 + $m}] [expr {-$x1 - $m}] [expr {$y2 - $m}] \
                           [expr {$x1 + $m}] [expr {-$y2 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]] {
        rect psc $a $b $c $d
    }
    pin VSS m1 [expr {-$x2 + 0.25}] 0
}

# TP and TN: TopMetal1 wires from the drain pieces to the top edge.
proc osc_core::draw_tank_wires {} {
    variable top
    variable piece_in
    sym m6 -8.0 $piece_in -4.0 $top
    pin TP m6 -6.0 [expr {$top - 0.5}]
    pin TN m6 6.0 [expr {$top - 0.5}]
}

# tail strap
proc osc_core::draw_tail_strap {} {
    variable g
    variable bottom
    variable source_in
    variable source_out
    set w [expr {$g - 0.5}]

    # Metal1 to Metal4 across the channel, stitched clear of the source buses' own vias
    foreach layer {m1 m2 m3 m4} {
        rect $layer -$w -$source_out $w $source_out
    }
    foreach layer {via1 via2} {
        rect $layer [expr {0.1 - $w}] [expr {0.45 - $source_in}] [expr {$w - 0.1}] [expr {$source_in - 0.45}]
    }
    rect via3 [expr {0.1 - $w}] [expr {0.1 - $source_out}] [expr {$w - 0.1}] [expr {$source_out - 0.1}]

    # entry from the bottom edge
    rect m2 -4.0 $bottom 4.0 -$source_out
    rect m3 -4.0 $bottom 4.0 -$source_out
    rect via2 -3.9 [expr {$bottom + 0.1}] 3.9 [expr {0.35 - $source_out - 0.7}]
}

# One drain apron: Metal3 to Metal5 over a row's drain bus and the drain half of its fingers,
# with Via2 on every drain finger and Via3 and Via4 arrays. dir is -1 for the top row.
proc osc_core::drain_apron {centre dir} {
    variable half
    variable pitch
    variable apron
    variable u1
    variable l2
    set x1 [expr {$centre - $half}]
    set x2 [expr {$centre + $half}]
    if {$dir < 0} {
        set y1 $u1; set y2 $apron
    } else {
        set y1 -$apron; set y2 $l2
    }
    foreach layer {m3 m4 m5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via3 via4} {
        rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    for {set k 1} {$k < 64} {incr k 2} {
        set x [expr {$centre + ($k - 32) * $pitch}]
        rect via2 [expr {$x - 0.1}] [expr {-$dir * 1.95}] [expr {$x + 0.1}] [expr {-$dir * ($apron - 0.1)}]
    }
}

# TP and TN over the pair. TopMetal1 pieces on the four drain aprons through TopVia1: TP joins
# TL and BR through a jog on the axis, TN joins TR and BL through a TopMetal2 bridge over it.
proc osc_core::draw_drains {} {
    variable g
    variable half
    variable top
    variable apron
    variable piece_in
    variable piece_out
    set xc [expr {$g + $half}]
    set xo [expr {$g + 2 * $half}]
    set reach [expr {$xo + 0.46}]
    set gap [expr {$piece_in + 1.64}]

    foreach {centre dir} [list [expr {-$xc}] -1 $xc -1 [expr {-$xc}] 1 $xc 1] {
        drain_apron $centre $dir
    }

    # TopMetal1: TP's Z and TN's two pieces
    rect m6 -$reach $piece_in $piece_in $piece_out
    rect m6 -$piece_in -$piece_out $piece_in $piece_out
    rect m6 -$piece_in -$piece_out $reach -$piece_in
    rect m6 $gap $piece_in $reach $piece_out
    rect m6 -$reach -$piece_out -$gap -$piece_in
    foreach s {-1 1} {
        foreach row {-1 1} {
            rect via5 [expr {$s * $g}] [expr {$row * ($piece_in + 0.32)}] [expr {$s * $xo}] [expr {$row * $apron}]
        }
    }

    # TopMetal2: TN's bridge, and both rails from the top edge down to the pieces
    rect m7 -$reach -$piece_out -$gap -1.0
    rect m7 -5.0 -3.0 5.0 1.0
    rect m7 $gap 1.0 $reach $piece_out
    foreach s {-1 1} {
        rect m7 [expr {$s * 7.0}] 1.0 [expr {$s * $reach}] $top
        rect m7 [expr {$s * 4.0}] 3.0 [expr {$s * 7.0}] $top
        rect via6 [expr {$s * 9.0}] 1.0 [expr {$s * $reach}] $piece_out
        rect via6 [expr {$s * 4.0}] 3.0 [expr {$s * 8.0}] $top
    }
    rect via6 -$reach -$piece_out -$gap -1.0
}

# The quench chain on the axis: TP - XR1 - XSW1 - XR2 - TN.
proc osc_core::draw_chain {} {
    variable ychain
    variable top
    set y $ychain
    set xr 3.4
    set gp [device sg13_lv_pmos w 2 l 0.13 nf 4 m 1 \
                guard 0 viagate 0]
    set gr [device rppd w 1 l 1.4 bar 0 guard 0]
    place $gp XSW1 0 $y 90
    place $gr XR1 [expr {-$xr}] $y 90
    place $gr XR2 $xr $y 270
    # SW1's own n-well and its tap to VDD below it.
    rect nwell -1.9 [expr {$y - 3.0}] 1.9 [expr {$y + 1.9}]
    rect nsd -1.3 [expr {$y - 2.7}] 1.3 [expr {$y - 2.2}]
    rect nsc -1.2 [expr {$y - 2.6}] 1.2 [expr {$y - 2.3}]
    # VDD leaves the tap on Metal1 beside XR1 and climbs to Metal4 for the top edge
    rect m1 -3.3 [expr {$y - 2.75}] -1.2 [expr {$y - 2.15}]
    foreach layer {via1 via2 via3} {
        rect $layer -3.2 [expr {$y - 2.7}] -2.7 [expr {$y - 2.2}]
    }
    rect m4 -3.2 [expr {$y - 2.7}] -2.7 $top
    pin VDD m4 -2.95 [expr {$top - 0.2}]
    # Strips (turned): the even ones (y - 1.02, y, y + 1.02) are XA, towards XR1 on
    # the left; the odd ones (y -+ 0.51) are XB, towards XR2 on the right.
    foreach dy {-1.02 0 1.02} {
        rect m2 -2.3 [expr {$y + $dy - 0.1}] -0.9 [expr {$y + $dy + 0.1}]
    }
    foreach dy {-0.51 0.51} {
        rect m2 0.9 [expr {$y + $dy - 0.1}] 2.3 [expr {$y + $dy + 0.1}]
    }
    rect m2 -2.5 [expr {$y - 1.22}] -2.0 [expr {$y + 1.22}]
    rect m2 2.0 [expr {$y - 0.71}] 2.5 [expr {$y + 0.71}]
    # Gate: a Metal1 U over the poly heads on both sides, and A up to the top edge.
    sym m1 -1.6 [expr {$y - 0.9}] -1.12 [expr {$y + 1.78}]
    rect m1 -1.6 [expr {$y + 1.4}] 1.6 [expr {$y + 1.78}]
    rect via1 -0.15 [expr {$y + 1.44}] 0.15 [expr {$y + 1.74}]
    rect m2 -0.3 [expr {$y + 1.44}] 0.3 $top
    pin A m2 0 [expr {$top - 0.2}]
    # The resistors' outer ends up to the TopMetal1 wires.
    foreach s {-1 1} {
        set x1 [expr {$s * ($xr + 0.755)}]
        set x2 [expr {$s * 5.6}]
        rect m2 $x1 [expr {$y - 0.45}] $x2 [expr {$y + 0.45}]
        rect via2 [expr {$s * ($xr + 0.8)}] [expr {$y - 0.4}] [expr {$s * 5.5}] [expr {$y + 0.4}]
        stack3to6 [expr {$s * ($xr + 0.8)}] [expr {$y - 0.4}] [expr {$s * 5.5}] [expr {$y + 0.4}]
    }
}

# Kick and coupling capacitors, mirrored pairs on the outer sides of the TopMetal1
# wires. Top plates (TopMetal1, the first terminal) on TP and TN; bottom plates
# (Metal5) out to K, KB (top edge) and OUTP, OUTN (side edges).
proc osc_core::draw_caps {} {
    variable top
    variable edge
    set yc 15.1
    set gk [device cap_cmim w 3.5 l 3.5]
    set gc [device cap_cmim w 13 l 13]
    place $gk XCK1 -11.15 $yc
    place $gk XCK2 11.15 $yc
    place $gc XCC1 -21.3 $yc
    place $gc XCC2 21.3 $yc
    # TopMetal1 from each wire across the kick capacitor's plate to the coupling one's,
    # as tall as the kick capacitor's plate (no notch against the 1.64 um space).
    sym m6 -15.2 [expr {$yc - 1.55}] -7.9 [expr {$yc + 1.55}]
    # Bottom-plate tabs.
    sym m5 -12.0 [expr {$yc + 2.3}] -10.3 $top
    sym m5 -$edge [expr {$yc - 1.0}] -28.35 [expr {$yc + 1.0}]
    pin K m5 -11.15 [expr {$top - 0.2}]
    pin KB m5 11.15 [expr {$top - 0.2}]
    pin OUTP m5 [expr {-$edge + 0.2}] $yc
    pin OUTN m5 [expr {$edge - 0.2}] $yc
}

proc draw_osc_core {} {
    # Drawn once a session: a second call leaves the cell as it is.
    if {[cellname list exists osc_core] ne "0"} {
        return osc_core
    }
    cellname create osc_core
    load osc_core
    osc_core::draw_pair
    osc_core::draw_ring
    osc_core::draw_drains
    osc_core::draw_tank_wires
    osc_core::draw_chain
    osc_core::draw_caps
    osc_core::pin TAIL m2 0 [expr {$::osc_core::bottom + 0.2}]
    select top cell
    return osc_core
}
