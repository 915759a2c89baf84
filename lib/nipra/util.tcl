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

proc nipra::ring {xlo ylo xhi yhi width diff contact} {
    set cut 0.16
    set inset [expr {($width - $cut) / 2.0}]
    foreach {x0 y0 x1 y1} [list \
        $xlo $ylo $xhi [expr {$ylo + $width}] \
        $xlo [expr {$yhi - $width}] $xhi $yhi \
        $xlo $ylo [expr {$xlo + $width}] $yhi \
        [expr {$xhi - $width}] $ylo $xhi $yhi] {
        nipra::paint_um $x0 $y0 $x1 $y1 $diff
        nipra::paint_um $x0 $y0 $x1 $y1 m1
    }
    foreach {x0 y0 x1 y1} [list \
        [expr {$xlo + $width}] [expr {$ylo + $inset}] [expr {$xhi - $width}] [expr {$ylo + $inset + $cut}] \
        [expr {$xlo + $width}] [expr {$yhi - $inset - $cut}] [expr {$xhi - $width}] [expr {$yhi - $inset}] \
        [expr {$xlo + $inset}] [expr {$ylo + $width}] [expr {$xlo + $inset + $cut}] [expr {$yhi - $width}] \
        [expr {$xhi - $inset - $cut}] [expr {$ylo + $width}] [expr {$xhi - $inset}] [expr {$yhi - $width}]] {
        nipra::paint_um $x0 $y0 $x1 $y1 $contact
    }
}
