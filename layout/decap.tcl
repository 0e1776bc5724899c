source [file join [file dirname [file normalize [info script]]] draw.tcl]

# supply decoupling below the mirror: cap_cmim units with their top plates on VDD
namespace eval decap {

    variable edge 46.0
    variable unit 40.0      ;# side of a unit's MIM
    variable column 21.0    ;# unit centres off the axis
    variable pitch 41.0
    variable rows 5
    variable margin 1.1     ;# bottom edge to the first MIM

    # VSS bus along the top edge, where the mirror's straps and the VSS pins land
    variable bus 10.2

    # VDD column at the TN side edge, where the VDD strap reaches the top plates
    variable vdd_in 42.4
    variable plane_out 41.8

    variable ports {VDD VSS}
}

# top of the MIM array and of the block
proc decap::row_centre {row} {
    variable margin
    variable unit
    variable pitch
    return [expr {$margin + $unit / 2.0 + $row * $pitch}]
}

proc decap::mim_top {} {
    variable rows
    variable unit
    return [expr {[row_centre [expr {$rows - 1}]] + $unit / 2.0}]
}

proc decap::height {} {
    variable bus
    return [expr {[mim_top] + 0.8 + $bus}]
}

proc draw_decap {} {
    namespace upvar decap edge edge unit unit column column rows rows \
        vdd_in vdd_in plane_out plane_out
    if {[cellname list exists decap] ne "0"} {
        return decap
    }
    set mim_top [decap::mim_top]
    set top [decap::height]
    set bus_bottom [expr {$mim_top + 0.8}]

    # the generator's dialog caps cap_cmim at 30 um a side, gencell_makecell skips that check
    set cell [draw::device cap_cmim w $unit l $unit doports 0]
    cellname create decap
    load decap

    # units, left column XDC0 to XDC4 from the bottom, right column XDC5 to XDC9
    set index 0
    foreach side {-1 1} {
        for {set row 0} {$row < $rows} {incr row} {
            draw::place $cell XDC$index [expr {$side * $column}] [decap::row_centre $row]
            incr index
        }
    }

    # VSS: bottom plates and the bus as one Metal5 plane
    draw::rect m5 -$edge 0.0 $plane_out $top
    draw::rect m5 $plane_out $bus_bottom $edge $top

    # VDD: top plates as one TopMetal1 plane, reached through Metal5 at the TN side edge
    draw::rect m6 -$edge 0.7 $edge [expr {$mim_top + 0.4}]
    draw::rect m5 $vdd_in 0.4 $edge [expr {$bus_bottom - 0.6}]
    draw::rect via5 [expr {$vdd_in + 0.1}] 1.2 [expr {$edge - 0.42}] [expr {$bus_bottom - 1.1}]

    # VSS bus below Metal5, clear of the VDD strap at the TN side; via4 keeps 0.81 um from the MIM
    foreach layer {m2 m3 m4} {
        draw::rect $layer -$edge $bus_bottom 41.6 $top
    }
    foreach layer {via2 via3 via4} {
        draw::rect $layer [expr {0.1 - $edge}] [expr {$bus_bottom + 0.1}] 41.5 [expr {$top - 0.1}]
    }

    select top cell
    return decap
}
