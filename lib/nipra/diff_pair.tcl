# Common-centroid differential pair

namespace eval nipra {}

proc nipra::diff_pair {cellname args} {
    set opts [dict merge {kind pmos w 10.0 l 0.5 pattern {ABBA BAAB} gap 0.40 space 1.00 ring 0.50} $args]
    if {[dict size $opts] != 7} {
        error "diff_pair: unknown option in '$args' (kind w l pattern gap space ring)"
    }
    dict with opts {}

    # Check the device kind and sizes
    switch -- $kind {
        pmos {set lmin 0.40; set body NW}
        nmos {set lmin 0.45; set body VSS}
        default {error "diff_pair: unknown device kind '$kind' (pmos or nmos)"}
    }
    foreach name {w l gap space ring} {
        if {![string is double -strict [set $name]]} {
            error "diff_pair: $name must be a number, got '[set $name]'"
        }
    }
    if {$w < 0.30 || $l < $lmin} {
        error "diff_pair: w=$w l=$l is below the kit minimum of sg13_hv_$kind (w >= 0.30, l >= $lmin)"
    }
    foreach name {w l} {
        if {abs([set $name] * 100.0 - round([set $name] * 100.0)) > 1e-6} {
            error "diff_pair: $name=[set $name] is not a multiple of 0.01 um"
        }
    }

    # The drain and source tracks run over the diffusion, so a finger must be
    # wide enough to take three of them, each with a via on a contact column.
    # At 1.55 um a drain via's metal1 comes within 0.18 um of the gate pad
    # beside it (M1.b), so the floor is 1.56 um.
    set track 0.30
    set pitch 0.60
    set wmin [expr {2.0 * ($pitch + 0.18)}]
    if {$w < $wmin} {
        error "diff_pair: w=$w is below [format %.2f $wmin] um, the finger width that holds the three drain and source tracks"
    }
    if {$gap < 0.40} {
        error "diff_pair: gap $gap is below 0.40 um"
    }
    nipra::ring_width_check diff_pair ring $ring thick

    # Check the pattern
    if {[llength $pattern] == 0} {
        error "diff_pair: empty pattern"
    }
    set columns [string length [lindex $pattern 0]]
    set counts {A 0 B 0}
    foreach row $pattern {
        if {[string length $row] != $columns} {
            error "diff_pair: rows of unequal length in pattern '$pattern'"
        }
        foreach letter [split $row ""] {
            if {$letter ni {A B}} {
                error "diff_pair: letter '$letter' in pattern '$pattern' is not A or B"
            }
            dict incr counts $letter
        }
    }
    if {$columns == 0} {
        error "diff_pair: empty pattern"
    }
    if {[dict get $counts A] != [dict get $counts B]} {
        error "diff_pair: pattern '$pattern' has unequal finger counts, [dict get $counts A] of A and [dict get $counts B] of B"
    }

    nipra::fresh $cellname

    # Device geometry about the channel centre, from the PDK generator's rules
    set diff_half [expr {$l / 2.0 + 0.34}]
    set column [expr {$l / 2.0 + 0.19}]
    set pad_lo [expr {$w / 2.0 + 0.14}]
    set near [expr {$w / 2.0 + 0.60}]
    set far [expr {$near + 0.70}]

    set gap [nipra::dummy_gap $diff_half $gap]
    set step [expr {2.0 * $diff_half + $gap}]
    set row_step [expr {2.0 * $far + $track + 0.40}]

    # Keep the three risers on each side inside the ring
    set riser_in 0.50
    set riser_step 0.70
    set margin_x [expr {max($space, $riser_in + 2.0 * $riser_step + $track)}]
    set margin_y [expr {max($space, $far - $w / 2.0 + $track / 2.0 + 0.30)}]

    set rows [llength $pattern]
    set count [expr {$columns + 2}]
    set x0 [expr {$ring + $margin_x + $diff_half}]
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [nipra::snap [expr {$x0 + $index * $step}]]
    }
    set ybottom [expr {$ring + $margin_y + $w / 2.0}]
    set ys {}
    for {set index 0} {$index < $rows} {incr index} {
        lappend ys [nipra::snap [expr {$ybottom + ($rows - 1 - $index) * $row_step}]]
    }
    set xhi [expr {[lindex $xs end] + $diff_half + $margin_x + $ring}]
    set yhi [expr {[lindex $ys 0] + $w / 2.0 + $margin_y + $ring}]

    # Check the latch-up distance of every finger to the ring
    set rects {}
    foreach y $ys {
        lappend rects [list [expr {[lindex $xs 0] - $diff_half}] [expr {$y - $w / 2.0}] \
            [expr {[lindex $xs end] + $diff_half}] [expr {$y + $w / 2.0}]]
    }
    nipra::latchup_check diff_pair [list $ring $ring [expr {$xhi - $ring}] [expr {$yhi - $ring}]] $rects \
        "w=$w in $rows rows of $count fingers"

    # Place every finger, dummies at both row ends
    set device [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]]
    set master [magic::gencell_makecell sg13g2::sg13_hv_$kind {*}$device]
    for {set row 0} {$row < $rows} {incr row} {
        set y [lindex $ys $row]
        set letters "D[lindex $pattern $row]D"
        for {set index 0} {$index < $count} {incr index} {
            set x [lindex $xs $index]
            box values $x $y $x $y
            getcell $master child 0 0 parent $x $y
            identify [string index $letters $index]${row}_$index
        }
    }
    select clear

    # Draw the ring
    set edge [expr {$ring + $space}]
    nipra::device_ring $kind $edge $edge [expr {$xhi - $edge}] [expr {$yhi - $edge}] $ring $space

    # Tie the dummies to the ring
    foreach index [list 0 [expr {$count - 1}]] {
        set x [lindex $xs $index]
        nipra::paint_um [expr {$x - $diff_half}] 0 [expr {$x + $diff_half}] $yhi m1
    }

    # Set the risers, A on the left and B on the right
    set left [expr {[lindex $xs 0] - $diff_half - $riser_in}]
    set right [expr {[lindex $xs end] + $diff_half + $riser_in}]
    set risers [dict create \
        S [list $left $right] \
        DA [list [expr {$left - $riser_step}]] \
        GA [list [expr {$left - 2.0 * $riser_step}]] \
        DB [list [expr {$right + $riser_step}]] \
        GB [list [expr {$right + 2.0 * $riser_step}]]]

    # Set the tracks of every row: net, y, from x, to x
    set first [expr {[lindex $xs 1] - $diff_half}]
    set last [expr {[lindex $xs end-1] + $diff_half}]
    set half [expr {$track / 2.0}]
    set tracks {}
    foreach y $ys {
        foreach {net offset} [list GB $far GA $near DA $pitch S 0 DB -$pitch GB -$near GA -$far] {
            set xs_net [dict get $risers $net]
            set from [expr {min($first, [tcl::mathfunc::min {*}$xs_net] - $half)}]
            set to [expr {max($last, [tcl::mathfunc::max {*}$xs_net] + $half)}]
            lappend tracks $net [expr {$y + $offset}] $from $to
        }
    }
    foreach {net y from to} $tracks {
        nipra::paint_um $from [expr {$y - $half}] $to [expr {$y + $half}] m2
    }

    # Join each net's tracks on its metal3 risers
    set spans {}
    foreach net [dict keys $risers] {
        set levels {}
        foreach {name y from to} $tracks {
            if {$name eq $net} {lappend levels $y}
        }
        set lo [tcl::mathfunc::min {*}$levels]
        set hi [tcl::mathfunc::max {*}$levels]
        set side 0
        foreach x [dict get $risers $net] {

            # Run a one-track riser on past its via to give the port label
            # room, upwards on the A side and downwards on the B side, so that
            # the source riser crosses DA and DB alike.
            set bottom $lo
            set top $hi
            if {$hi - $lo < 0.70} {
                if {[string index $net end] eq "B" || $side == 1} {
                    set bottom [expr {$hi - 0.70}]
                } else {
                    set top [expr {$lo + 0.70}]
                }
            }
            if {$side == 0} {
                dict set spans $net [list $bottom $top]
            }
            nipra::paint_um [expr {$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$top + $half}] m3
            foreach y $levels {
                nipra::via_um via2 $x $y
            }
            incr side
        }
    }

    # Connect every finger to its tracks
    for {set row 0} {$row < $rows} {incr row} {
        set y [lindex $ys $row]
        set letters [lindex $pattern $row]
        for {set index 1} {$index <= $columns} {incr index} {
            set letter [string index $letters [expr {$index - 1}]]
            set x [lindex $xs $index]

            # Alternate the source side. In an ABBA row every drain column then
            # faces a drain of the other device and every source column a source
            # or a dummy, so DA and DB see the same side coupling.
            if {$index % 2 == 1} {
                set source [expr {$x - $column}]
                set drain [expr {$x + $column}]
            } else {
                set source [expr {$x + $column}]
                set drain [expr {$x - $column}]
            }
            nipra::via_um via1 $source $y
            if {$letter eq "A"} {
                nipra::via_um via1 $drain [expr {$y + $pitch}]
                set top $near
                set bottom $far
            } else {
                nipra::via_um via1 $drain [expr {$y - $pitch}]
                set top $far
                set bottom $near
            }

            # Drop each gate pad to one near and one far track
            nipra::paint_um [expr {$x - $half}] [expr {$y + $pad_lo}] [expr {$x + $half}] [expr {$y + $top + $half}] m1
            nipra::paint_um [expr {$x - $half}] [expr {$y - $bottom - $half}] [expr {$x + $half}] [expr {$y - $pad_lo}] m1
            nipra::via_um via1 $x [expr {$y + $top}]
            nipra::via_um via1 $x [expr {$y - $bottom}]
        }
    }

    # Label the ports between vias
    set index 0
    foreach net {GA GB DA DB S} {
        lassign [dict get $spans $net] lo hi
        if {[string index $net end] eq "B"} {
            set y [expr {$hi - 0.35}]
        } else {
            set y [expr {$lo + 0.35}]
        }
        nipra::port_um $net [incr index] [lindex [dict get $risers $net] 0] $y m3
    }
    nipra::port_um $body [incr index] [expr {$ring / 2.0}] [expr {$ring / 2.0}] m1

    save $cellname
    return $cellname
}
