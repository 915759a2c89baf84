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
