# drawing helpers shared by the block scripts, imported into each block's namespace
namespace eval draw {
    namespace export um rect device place
}

# a micron value on magic's 5 nm grid
proc draw::um {v} {
    return [format "%.3fum" [expr {round($v / 0.005) * 0.005}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A device cell from the kit's generator. A cell of the same parameters that another block
# has already made is reused, because the generator would draw it again over the first.
proc draw::device {base args} {
    set parameters [magic::gencell_defaults $base sg13g2 [dict create {*}$args]]
    set name ${base}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] ne "0"} {
        return $name
    }
    return [magic::gencell_makecell sg13g2::$base {*}$args]
}

# an instance with its origin at (x, y), orient as getcell takes it (0, 90, h, v)
proc draw::place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}
