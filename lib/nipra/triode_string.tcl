# Triode MOS-resistor string

namespace eval nipra {}

proc nipra::triode_string {cellname args} {
    set opts [nipra::options triode_string {w 2.0 l 2.0 units 5 gap 0.40 margin 1.00 ring 0.50} $args]
    dict with opts {}
    foreach name {w l units gap margin ring} {
        if {![string is double -strict [set $name]]} {
            error "triode_string: $name must be a number, got '[set $name]'"
        }
    }
    if {![string is integer -strict $units] || $units < 1 || $w < 1.0 || $l < 1.0} {
        error "triode_string: bad size w=$w l=$l units=$units (w >= 1.0, l >= 1.0, units >= 1)"
    }
    nipra::ring_width_check triode_string ring $ring thick

    # Keep the ring its room from the gates, whose poly ends 0.095 um below
    # the box that the ring is drawn around
    set least [expr {$::nipra::ring_room + 0.095}]
    if {$margin < $least - 1e-9} {
        error "triode_string: margin $margin is below $least um, which keeps the ring $::nipra::ring_room um from the gates' poly (M1.e, pSD.j1)"
    }

    nipra::fresh $cellname

    # Device geometry about the channel centre. The offsets follow the PDK
    # generator's rules (0.16 um contacts 0.19 um from the gate, poly
    # contacts 0.22 um from it, 0.07 um diffusion surround), so they must
    # change with it.
    set diff_half [expr {$l / 2.0 + 0.34}]
    set column_in [expr {$l / 2.0 + 0.04}]
    set gate_lo [expr {$w / 2.0 + 0.115}]
    set gate_hi [expr {$w / 2.0 + 0.325}]
    # Keep straps 0.4 um below the gate bar for the wide-metal rule M1.e
    set strap_half [expr {max($w / 2.0 - 0.30, 0.15)}]
    set pitch [expr {2.0 * $diff_half + $gap}]
    set count [expr {$units + 2}]

    set dummy_gap [nipra::dummy_gap $diff_half $gap]

    set x0 [expr {$margin + $ring + $diff_half}]
    set y0 [expr {$margin + $ring + $w / 2.0 + 0.18}]

    # Place every device, dummies at both ends
    set device [dict merge [sg13g2::sg13_hv_nmos_defaults] \
        [dict create w $w l $l botc 0 topc 1]]
    set master [magic::gencell_makecell sg13g2::sg13_hv_nmos {*}$device]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x0 + $index * $pitch}]
        if {$index > 0} {
            set x [expr {$x + $dummy_gap - $gap}]
        }
        if {$index == $count - 1} {
            set x [expr {$x + $dummy_gap - $gap}]
        }
        set x [nipra::snap $x]
        lappend centres $x
        box values $x $y0 $x $y0
        getcell $master child 0 0 parent $x $y0
        identify dev$index
    }
    select clear

    # Check the latch-up distance of the row to the ring, then draw the ring
    set xhi [expr {[lindex $centres end] + $diff_half + $margin + $ring}]
    set yhi [expr {$y0 + $gate_hi + $margin + $ring}]
    nipra::latchup_check triode_string [list $ring $ring [expr {$xhi - $ring}] [expr {$yhi - $ring}]] \
        [list [list [expr {[lindex $centres 0] - $diff_half}] [expr {$y0 - $w / 2.0}] \
            [expr {[lindex $centres end] + $diff_half}] [expr {$y0 + $w / 2.0}]]] "w=$w"
    set edge [expr {$ring + $margin}]
    nipra::substrate_ring $edge $edge [expr {$xhi - $edge}] [expr {$yhi - $edge}] width $ring space $margin

    # Link each source to the next drain
    for {set index 1} {$index < $units} {incr index} {
        set left [lindex $centres $index]
        set right [lindex $centres [expr {$index + 1}]]
        nipra::paint_um [expr {$left + $column_in}] [expr {$y0 - $strap_half}] \
            [expr {$right - $column_in}] [expr {$y0 + $strap_half}] m1
    }

    # Join the gates on a metal1 bar
    set first [lindex $centres 1]
    set last [lindex $centres $units]
    nipra::paint_um $first [expr {$y0 + $gate_lo}] $last [expr {$y0 + $gate_hi}] m1

    # Tie the dummies to the ring
    foreach index [list 0 [expr {$count - 1}]] {
        set x [lindex $centres $index]
        nipra::paint_um [expr {$x - $diff_half}] 0 [expr {$x + $diff_half}] $yhi m1
    }

    # Label the ports
    set xa [expr {$first - $diff_half + 0.15}]
    set xb [expr {$last + $diff_half - 0.15}]
    foreach {name index x y layer} [list \
        A 1 $xa $y0 m2 \
        B 2 $xb $y0 m2 \
        VC 3 [expr {($first + $last) / 2.0}] [expr {$y0 + ($gate_lo + $gate_hi) / 2.0}] m1 \
        VSS 4 [expr {$ring / 2.0}] [expr {$ring / 2.0}] m1] {
        nipra::paint_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $layer
        nipra::port_um $name $index $x $y $layer
    }

    save $cellname
    return $cellname
}
