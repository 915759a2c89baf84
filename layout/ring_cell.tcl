# Ring size cell drawing

# Draw one 1/0.5 device in a ring around a box of the given size
proc ring_cell {cellname kind box_w box_h width space {well 0.62}} {
    nipra::fresh $cellname

    # Find the ring and the box inside it
    set edge [expr {$width + $space}]
    set xlo $edge
    set ylo $edge
    set xhi [expr {$edge + $box_w}]
    set yhi [expr {$edge + $box_h}]
    set xmid [expr {($xlo + $xhi) / 2.0}]
    set ymid [expr {($ylo + $yhi) / 2.0}]

    # Place the device with its diffusion centred in the box. The generator
    # puts the diffusion of this size 0.095 um below its origin, and the
    # device's own metal2 on source, drain and gate.
    if {$kind eq "nmos"} {
        set device sg13_hv_nmos
        set ring nipra::substrate_ring
        set options {}
        set tie VSS
    } else {
        set device sg13_hv_pmos
        set ring nipra::nwell_ring
        set options [list well $well]
        set tie NW
    }
    set half_w 0.50
    set half_l 0.59
    if {$box_w < 2 * $half_l || $box_h < 2 * $half_w} {
        error "ring_cell: box $box_w x $box_h um is smaller than the device's diffusion"
    }
    set params [dict merge [sg13g2::${device}_defaults] \
        [dict create w 1.0 l 0.5 guard 0 topc 1 botc 0]]
    set master [magic::gencell_makecell sg13g2::$device {*}$params]
    set x [nipra::snap $xmid]
    set y [nipra::snap [expr {$ymid + 0.095}]]
    box values $x $y $x $y
    getcell $master child 0 0 parent $x $y
    identify device
    select clear

    # Widen the gate's metal1 pad, which is under the M1.d minimum area. It is
    # painted before the ring, so that the ring keeps its room from it.
    nipra::paint_um [expr {$x - 0.215}] [expr {$y + 0.52}] [expr {$x + 0.215}] [expr {$y + 0.80}] m1

    # Draw the ring
    set outer [$ring $xlo $ylo $xhi $yhi width $width space $space {*}$options]
    lassign $outer x0 y0 x1 y1

    # Run source, drain and gate out on metal2 to the ring's outer edge
    set row [expr {$y - 0.095}]
    nipra::paint_um $x0 [expr {$row - 0.15}] [expr {$x - 0.34}] [expr {$row + 0.15}] m2
    nipra::paint_um [expr {$x + 0.34}] [expr {$row - 0.15}] $x1 [expr {$row + 0.15}] m2
    nipra::paint_um [expr {$x - 0.14}] [expr {$y + 0.48}] [expr {$x + 0.14}] $y1 m2

    # Label the ports in the schematic's order
    nipra::port_um D 1 [expr {$x1 - 0.15}] $row m2
    nipra::port_um G 2 $x [expr {$y1 - 0.15}] m2
    nipra::port_um S 3 [expr {$x0 + 0.15}] $row m2
    nipra::port_um $tie 4 [expr {$width / 2.0}] [expr {$width / 2.0}] m1

    save $cellname
    return $outer
}
