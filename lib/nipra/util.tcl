# Shared drawing helpers

namespace eval nipra {}

proc nipra::fresh {cellname} {
    # Create the cell in memory rather than load it, because a .mag left on
    # disk by an earlier build names device subcells of other sizes.
    if {[cellname list exists $cellname] eq 0} {
        cellname create $cellname
    }
    load $cellname -silent
    units microns
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0
}

proc nipra::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc nipra::paint_um {x0 y0 x1 y1 layer} {
    box values [nipra::snap $x0] [nipra::snap $y0] [nipra::snap $x1] [nipra::snap $y1]
    paint $layer
}

proc nipra::port_um {name index x y layer} {
    box values [nipra::snap $x] [nipra::snap $y] [nipra::snap $x] [nipra::snap $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc nipra::via_um {type x y} {
    # Paint a via with 0.30 um of metal on both sides, so every edge clears its
    # enclosure rule whichever way the wires leave it.
    set lower [dict get {via1 m1 via2 m2} $type]
    set upper [dict get {via1 m2 via2 m3} $type]
    nipra::paint_um [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $lower
    nipra::paint_um [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $upper
    nipra::paint_um [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}] $type
}

proc nipra::dummy_gap {diff_half gap} {
    # Space a dummy out to 0.6 um when its metal1 strap, as wide as its
    # diffusion, is wider than 5 um, because the neighbouring source-drain
    # column then falls under the wide-metal spacing rule M1.f.
    if {2.0 * $diff_half > 5.0} {
        return [expr {max($gap, 0.60)}]
    }
    return $gap
}
