# MIM capacitor unit array

namespace eval nipra {}

proc nipra::mim_array {cellname args} {
    set opts [nipra::options mim_array {unit_w 25.8 unit_l 25.8 pattern {} map {} dummy 3.0 gap 2.4
        tracks {} sides {} pitch 4.0 margin 1.0 ring 0.50} $args]
    foreach name {unit_w unit_l pattern map dummy gap tracks sides pitch margin ring} {
        set $name [dict get $opts $name]
    }

    # Check sizes against the PDK generator's limits
    set limits [sg13g2::cap_cmim_defaults]
    foreach name {unit_w unit_l dummy gap pitch margin ring} {
        if {![string is double -strict [set $name]]} {
            error "mim_array: $name must be a number, got '[set $name]'"
        }
    }
    set wmin [dict get $limits wmin]
    set wmax [dict get $limits wmax]
    set lmin [dict get $limits lmin]
    set lmax [dict get $limits lmax]
    if {$unit_w < $wmin || $unit_w > $wmax || $unit_l < $lmin || $unit_l > $lmax} {
        error "mim_array: unit $unit_w x $unit_l um is outside the PDK generator's limits\
            (w $wmin to $wmax, l $lmin to $lmax)"
    }
    # Keep every plate long enough for a TopVia2
    if {$unit_l < 2.3} {
        error "mim_array: unit_l must be at least 2.3 um for a TopVia2, got $unit_l"
    }
    if {$dummy < 2.3 || $dummy > $wmax} {
        error "mim_array: dummy must be 2.3 to $wmax um, got $dummy"
    }
    if {$gap < 2.4} {
        error "mim_array: gap must be at least 2.4 um for the Via4 tabs, got $gap"
    }
    if {$pitch < 4.0} {
        error "mim_array: pitch must be at least 4.0 um for the TopMetal2 lines, got $pitch"
    }

    # Check the map
    if {[catch {dict size $map}] || [dict size $map] == 0} {
        error "mim_array: map must be a dict of letter -> {capacitor width_um ?length_um?}"
    }
    set capacitors {}
    set width_of [dict create]
    set length_of [dict create]
    set capacitor_of [dict create]
    dict for {letter entry} $map {
        if {![regexp {^[A-Za-z]$} $letter]} {
            error "mim_array: map key '$letter' must be a single letter"
        }
        if {[llength $entry] ni {2 3}} {
            error "mim_array: map entry for '$letter' must be {capacitor width_um ?length_um?}, got '$entry'"
        }
        lassign $entry capacitor width length
        if {$length eq ""} {
            set length $unit_l
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $capacitor] || $capacitor eq "VSS"} {
            error "mim_array: bad capacitor name '$capacitor' for '$letter'"
        }
        if {![string is double -strict $width]} {
            error "mim_array: width of '$letter' must be a number, got '$width'"
        }
        if {$width < $wmin || $width > $unit_w} {
            error "mim_array: width of '$letter' is $width um, outside $wmin to $unit_w um"
        }
        if {![string is double -strict $length]} {
            error "mim_array: length of '$letter' must be a number, got '$length'"
        }
        if {$length < max($lmin, 2.3) || $length > $unit_l} {
            error "mim_array: length of '$letter' is $length um, outside [expr {max($lmin, 2.3)}] to $unit_l um"
        }
        dict set width_of $letter $width
        dict set length_of $letter $length
        dict set capacitor_of $letter $capacitor
        if {$capacitor ni $capacitors} {
            lappend capacitors $capacitor
        }
    }

    # Check the pattern
    set columns [string length [lindex $pattern 0]]
    set rows [llength $pattern]
    if {$rows == 0 || $columns == 0} {
        error "mim_array: pattern is empty"
    }
    foreach row $pattern {
        if {[string length $row] != $columns} {
            error "mim_array: rows of unequal length in pattern '$pattern'"
        }
        foreach letter [split $row ""] {
            if {$letter ne "." && ![dict exists $map $letter]} {
                error "mim_array: letter '$letter' in the pattern is not in the map"
            }
        }
    }
    set drawn {}
    foreach letter [split [join $pattern ""] ""] {
        if {$letter ne "."} {
            lappend drawn [dict get $capacitor_of $letter]
        }
    }
    foreach capacitor $capacitors {
        if {$capacitor ni $drawn} {
            error "mim_array: capacitor $capacitor has no unit in the pattern"
        }
    }

    # Check the tracks and sides
    if {[llength $tracks] == 0} {
        set tracks [concat $capacitors VSS]
    }
    if {[lsort $tracks] ne [lsort [concat $capacitors VSS]]} {
        error "mim_array: tracks must name every capacitor and VSS once, got '$tracks'"
    }
    set side_of [dict create]
    foreach capacitor $capacitors {
        dict set side_of $capacitor top
    }
    if {[catch {dict size $sides}]} {
        error "mim_array: sides must be a dict of capacitor -> top or bottom"
    }
    dict for {capacitor side} $sides {
        if {$capacitor ni $capacitors || $side ni {top bottom}} {
            error "mim_array: bad side '$side' for '$capacitor'"
        }
        dict set side_of $capacitor $side
    }
    set offset_of [dict create]
    set count [llength $tracks]
    for {set index 0} {$index < $count} {incr index} {
        dict set offset_of [lindex $tracks $index] [expr {($index - ($count - 1) / 2.0) * $pitch}]
    }

    # Keep each TopVia2 inside the TopMetal1 plate of its unit
    foreach letter [dict keys $map] {
        set offset [dict get $offset_of [dict get $capacitor_of $letter]]
        if {abs($offset) + 0.95 > [dict get $width_of $letter] / 2.0 - 0.2 + 1e-6} {
            error "mim_array: '$letter' is too narrow to reach its track at $offset um"
        }
    }

    nipra::fresh $cellname

    # Size the frame around the array
    set px [expr {$unit_w + $gap}]
    set py [expr {$unit_l + $gap}]
    set width [expr {$columns * $px - $gap}]
    set height [expr {$rows * $py - $gap}]
    set band [expr {$gap + $dummy + 0.6}]
    set bus5 1.0
    set space5 0.6
    set bus6 2.0
    set space6 1.7
    set pad 2.0
    foreach side {top bottom} {
        set bused($side) {}
        foreach capacitor $capacitors {
            if {[dict get $side_of $capacitor] eq $side} {
                lappend bused($side) $capacitor
            }
        }
        set used [llength $bused($side)]
        set region($side) $pad
        if {$used > 0} {
            set region($side) [expr {max($pad, $space5 + $used * ($bus5 + $space5) + 0.4
                + $used * $bus6 + ($used - 1) * $space6)}]
        }
    }
    set ox [expr {$ring + $margin + $band}]
    set oy [expr {$ring + $margin + $region(bottom) + $band}]
    set xhi [expr {$width + 2 * $ox}]
    set yhi [expr {$oy + $height + $band + $region(top) + $margin + $ring}]

    # Collect the slots, dummies included
    set slots {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$oy + ($rows - 1 - $row) * $py + $unit_l / 2.0}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$ox + $column * $px + $unit_w / 2.0}]
            set letter [string index [lindex $pattern $row] $column]
            if {$letter eq "."} {
                lappend slots [list $x $y $unit_w $unit_l VSS $column $row]
            } else {
                lappend slots [list $x $y [dict get $width_of $letter] [dict get $length_of $letter] \
                    [dict get $capacitor_of $letter] $column $row]
            }
        }
    }
    set near [expr {$gap + $dummy / 2.0}]
    set xlo [expr {$ox - $near}]
    set xfar [expr {$ox + $width + $near}]
    set ylo [expr {$oy - $near}]
    set yfar [expr {$oy + $height + $near}]
    set ringslots {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$ox + $column * $px + $unit_w / 2.0}]
        lappend ringslots [list $x $ylo $unit_w $dummy] [list $x $yfar $unit_w $dummy]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$oy + $row * $py + $unit_l / 2.0}]
        lappend ringslots [list $xlo $y $dummy $unit_l] [list $xfar $y $dummy $unit_l]
    }
    foreach x [list $xlo $xfar] {
        foreach y [list $ylo $yfar] {
            lappend ringslots [list $x $y $dummy $dummy]
        }
    }

    # Place every unit from the PDK generator
    set masters [dict create]
    set index 0
    foreach slot [concat $slots $ringslots] {
        lassign $slot x y w l
        set key [list $w $l]
        if {![dict exists $masters $key]} {
            set device [dict merge $limits [dict create w $w l $l doports 0]]
            dict set masters $key [magic::gencell_makecell sg13g2::cap_cmim {*}$device]
        }
        set x [nipra::snap $x]
        set y [nipra::snap $y]
        box values $x $y $x $y
        getcell [dict get $masters $key] child 0 0 parent $x $y
        identify cap$index
        incr index
    }
    select clear

    # Join the dummy ring on Metal5 and TopMetal1
    set x0 [expr {$ox - $band}]
    set y0 [expr {$oy - $band}]
    set x1 [expr {$ox + $width + $band}]
    set y1 [expr {$oy + $height + $band}]
    set inner [expr {$gap - 0.6}]
    foreach {a b c d} [list \
        $x0 $y0 $x1 [expr {$oy - $inner}] \
        $x0 [expr {$oy + $height + $inner}] $x1 $y1 \
        $x0 $y0 [expr {$ox - $inner}] $y1 \
        [expr {$ox + $width + $inner}] $y0 $x1 $y1] {
        nipra::paint_um $a $b $c $d m5
    }
    set outer [expr {$gap + $dummy - 0.2}]
    set inner [expr {$gap + 0.2}]
    foreach {a b c d} [list \
        [expr {$ox - $outer}] [expr {$oy - $outer}] [expr {$ox + $width + $outer}] [expr {$oy - $inner}] \
        [expr {$ox - $outer}] [expr {$oy + $height + $inner}] [expr {$ox + $width + $outer}] [expr {$oy + $height + $outer}] \
        [expr {$ox - $outer}] [expr {$oy - $outer}] [expr {$ox - $inner}] [expr {$oy + $height + $outer}] \
        [expr {$ox + $width + $inner}] [expr {$oy - $outer}] [expr {$ox + $width + $outer}] [expr {$oy + $height + $outer}]] {
        nipra::paint_um $a $b $c $d m6
    }

    # Tie the ring to the substrate ring through a via stack at each corner
    set edge [expr {$ring + 1.0}]
    nipra::substrate_ring $edge $edge [expr {$xhi - $edge}] [expr {$yhi - $edge}] width $ring space 1.0 oxide thin
    foreach x [list [expr {$ox - $gap - $dummy / 2.0}] [expr {$ox + $width + $gap + $dummy / 2.0}]] {
        foreach direction {-1 1} {
            if {$direction > 0} {
                set edge $y1
                set end $yhi
            } else {
                set edge $y0
                set end 0
            }
            set via [expr {$edge + $direction * 1.1}]
            set far [expr {$edge + $direction * $pad}]
            nipra::paint_um [expr {$x - $dummy / 2.0 - 0.6}] $edge [expr {$x + $dummy / 2.0 + 0.6}] $far m5
            nipra::paint_um [expr {$x - $dummy / 2.0 + 0.2}] [expr {$edge - $direction * 0.8}] \
                [expr {$x + $dummy / 2.0 - 0.2}] $far m6
            nipra::paint_um [expr {$x - 0.5}] $via [expr {$x + 0.5}] $end m1
            foreach layer {via1 via2 via3 via4 via5} {
                nipra::paint_um [expr {$x - 0.5}] [expr {$via - 0.5}] [expr {$x + 0.5}] [expr {$via + 0.5}] $layer
            }
        }
    }

    # Drop a Via4 tab and a TopVia2 on every unit. Via4 must stay 0.81 um
    # clear of a MIM, so it sits on a Metal5 tab in the gap beside the plate.
    set reach [dict create]
    set spares {}
    foreach slot $slots {
        lassign $slot x y w l net column row
        set tx [expr {$x + [dict get $offset_of $net]}]
        if {$net eq "VSS"} {
            lappend spares $slot
            continue
        }
        set direction [expr {[dict get $side_of $net] eq "top" ? 1 : -1}]
        set edge [expr {$y + $direction * ($l / 2.0 + 0.6)}]
        nipra::paint_um [expr {$tx - 0.3}] $edge [expr {$tx + 0.3}] [expr {$edge + $direction * 0.6}] m5
        set tab [expr {$edge + $direction * 0.4}]
        nipra::paint_um [expr {$tx - 0.2}] [expr {$tab - 0.15}] [expr {$tx + 0.2}] [expr {$tab + 0.15}] via4
        nipra::paint_um [expr {$tx - 0.95}] [expr {$y - $l / 2.0 + 0.2}] [expr {$tx + 0.95}] [expr {$y + $l / 2.0 - 0.2}] via6

        # Record how far each column's lines reach
        set key [list $net $column]
        set top [expr {$y + $l / 2.0 - 0.2}]
        set bottom [expr {$y - $l / 2.0 + 0.2}]
        if {![dict exists $reach $key]} {
            dict set reach $key [list $tab $tab $bottom $top]
        } else {
            lassign [dict get $reach $key] low high lowplate highplate
            dict set reach $key [list [expr {min($low, $tab)}] [expr {max($high, $tab)}] \
                [expr {min($lowplate, $bottom)}] [expr {max($highplate, $top)}]]
        }
    }

    # Tie each spare slot to the nearer ring row. VSS lines are drawn only
    # here, because a TopMetal2 line over a unit adds about 3 fF to its top plate.
    foreach slot $spares {
        lassign $slot x y w l net column row
        set tx [expr {$x + [dict get $offset_of VSS]}]
        if {$row < $rows / 2.0} {
            set direction 1
            set inner [expr {$oy + $height + $gap - 0.6}]
            set outer [expr {$oy + $height + $gap + $dummy / 2.0}]
        } else {
            set direction -1
            set inner [expr {$oy - $gap + 0.6}]
            set outer [expr {$oy - $gap - $dummy / 2.0}]
        }
        set edge [expr {$y + $direction * ($l / 2.0 + 0.6)}]
        set plate [expr {$y - $direction * ($l / 2.0 - 0.2)}]
        nipra::paint_um [expr {$tx - 0.95}] [expr {$y - $l / 2.0 + 0.2}] [expr {$tx + 0.95}] [expr {$y + $l / 2.0 - 0.2}] via6
        nipra::paint_um [expr {$tx - 0.95}] [expr {$outer - $dummy / 2.0 + 0.2}] \
            [expr {$tx + 0.95}] [expr {$outer + $dummy / 2.0 - 0.2}] via6
        nipra::paint_um [expr {$tx - 1.0}] $plate [expr {$tx + 1.0}] [expr {$outer + $direction * ($dummy / 2.0 - 0.2)}] m7
        if {$row == 0 || $row == $rows - 1} {
            nipra::paint_um [expr {$tx - 0.3}] $edge [expr {$tx + 0.3}] $inner m5
            continue
        }
        set tab [expr {$edge + $direction * 0.4}]
        set ringtab [expr {$inner - $direction * 0.4}]
        nipra::paint_um [expr {$tx - 0.3}] $edge [expr {$tx + 0.3}] [expr {$edge + $direction * 0.6}] m5
        nipra::paint_um [expr {$tx - 0.3}] $inner [expr {$tx + 0.3}] [expr {$inner - $direction * 0.6}] m5
        foreach centre [list $tab $ringtab] {
            nipra::paint_um [expr {$tx - 0.2}] [expr {$centre - 0.15}] [expr {$tx + 0.2}] [expr {$centre + 0.15}] via4
        }
        nipra::paint_um [expr {$tx - 0.3}] [expr {$tab - $direction * 0.2}] [expr {$tx + 0.3}] [expr {$ringtab + $direction * 0.2}] m4
    }

    # Run each capacitor's lines to its buses
    set index 1
    foreach capacitor $capacitors {
        set side [dict get $side_of $capacitor]
        set order [lsearch $bused($side) $capacitor]
        set used [llength $bused($side)]
        if {$side eq "top"} {
            set direction 1
            set edge $y1
        } else {
            set direction -1
            set edge $y0
        }
        set centre5 [expr {$edge + $direction * ($space5 + $order * ($bus5 + $space5) + $bus5 / 2.0)}]
        set centre6 [expr {$edge + $direction * ($space5 + $used * ($bus5 + $space5) + 0.4
            + $order * ($bus6 + $space6) + $bus6 / 2.0)}]
        set left {}
        set right {}
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $reach [list $capacitor $column]]} {
                continue
            }
            lassign [dict get $reach [list $capacitor $column]] low high lowplate highplate
            set tx [expr {$ox + $column * $px + $unit_w / 2.0 + [dict get $offset_of $capacitor]}]
            if {$left eq ""} {
                set left $tx
            }
            set right $tx
            if {$direction > 0} {
                nipra::paint_um [expr {$tx - 0.3}] [expr {$low - 0.2}] [expr {$tx + 0.3}] [expr {$centre5 + 0.45}] m4
                nipra::paint_um [expr {$tx - 1.0}] $lowplate [expr {$tx + 1.0}] [expr {$centre6 + 0.95}] m7
            } else {
                nipra::paint_um [expr {$tx - 0.3}] [expr {$centre5 - 0.45}] [expr {$tx + 0.3}] [expr {$high + 0.2}] m4
                nipra::paint_um [expr {$tx - 1.0}] [expr {$centre6 - 0.95}] [expr {$tx + 1.0}] $highplate m7
            }
            nipra::paint_um [expr {$tx - 0.2}] [expr {$centre5 - 0.4}] [expr {$tx + 0.2}] [expr {$centre5 + 0.4}] via4
            nipra::paint_um [expr {$tx - 0.95}] [expr {$centre6 - 0.95}] [expr {$tx + 0.95}] [expr {$centre6 + 0.95}] via6
        }
        nipra::paint_um [expr {$left - 1.0}] [expr {$centre5 - $bus5 / 2.0}] \
            [expr {$right + 1.0}] [expr {$centre5 + $bus5 / 2.0}] m5
        nipra::paint_um [expr {$left - 2.0}] [expr {$centre6 - $bus6 / 2.0}] \
            [expr {$right + 2.0}] [expr {$centre6 + $bus6 / 2.0}] m6

        # Label the plates in port order, clear of the vias
        if {$direction > 0} {
            set label5 [expr {$left - 0.7}]
            set label6 [expr {$left - 1.5}]
        } else {
            set label5 [expr {$right + 0.7}]
            set label6 [expr {$right + 1.5}]
        }
        nipra::port_um ${capacitor}_T $index $label6 $centre6 m6
        nipra::port_um ${capacitor}_B [expr {$index + 1}] $label5 $centre5 m5
        incr index 2
    }
    nipra::port_um VSS $index [expr {$ring / 2.0}] [expr {$ring / 2.0}] m1

    save $cellname
    return $cellname
}
