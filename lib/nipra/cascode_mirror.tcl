# Cascode current mirror

namespace eval nipra {}

proc nipra::cascode_mirror {cellname args} {
    set defaults {kind nmos w 3.0 l 20.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA} gap 0.40 space 1.00 ring 0.50}
    if {[llength $args] % 2} {
        error "cascode_mirror: options come in name and value pairs, got '$args'"
    }
    foreach key [dict keys $args] {
        if {![dict exists $defaults $key]} {
            error "cascode_mirror: unknown option '$key' (known: [dict keys $defaults])"
        }
    }
    set opts [dict merge $defaults $args]
    dict with opts {}

    # Check the device kind and sizes
    switch -- $kind {
        pmos {set lmin 0.40; set body NW}
        nmos {set lmin 0.45; set body VSS}
        default {error "cascode_mirror: unknown device kind '$kind' (pmos or nmos)"}
    }
    foreach name {w l wc lc gap space ring} {
        if {![string is double -strict [set $name]]} {
            error "cascode_mirror: $name must be a number, got '[set $name]'"
        }
    }
    set cascoded [expr {$wc > 0}]
    set sizes {w l}
    if {$cascoded} {
        lappend sizes wc lc
    }
    foreach name $sizes {
        if {abs([set $name] * 100.0 - round([set $name] * 100.0)) > 1e-6} {
            error "cascode_mirror: $name=[set $name] is not a multiple of 0.01 um"
        }
    }
    if {$w < 1.0 || $l < $lmin} {
        error "cascode_mirror: w=$w l=$l is below the minimum for sg13_hv_$kind (w >= 1.0, l >= $lmin)"
    }
    if {$wc < 0 || ($cascoded && ($wc < 1.0 || $lc < $lmin))} {
        error "cascode_mirror: cascode wc=$wc lc=$lc is below the minimum for sg13_hv_$kind (wc 0, or wc >= 1.0 and lc >= $lmin)"
    }
    if {$gap < 0.40} {
        error "cascode_mirror: gap $gap is below 0.40 um"
    }
    if {$ring < 0.30 || $space < 0.21} {
        error "cascode_mirror: ring $ring or space $space is below the ring minimum (ring >= 0.30, space >= 0.21)"
    }

    # Check the pattern and count the letters
    if {[llength $pattern] == 0 || [string length [lindex $pattern 0]] == 0} {
        error "cascode_mirror: empty pattern"
    }
    set columns [string length [lindex $pattern 0]]
    set counts [dict create]
    foreach row $pattern {
        if {[string length $row] != $columns} {
            error "cascode_mirror: rows of unequal length in pattern '$pattern'"
        }
        foreach letter [split $row ""] {
            if {![string match {[A-Z]} $letter] || $letter in {D G M S}} {
                error "cascode_mirror: letter '$letter' in pattern '$pattern' is not allowed (upper case, not D, G, M or S)"
            }
            dict incr counts $letter
        }
    }
    set outputs [lsort [lsearch -all -inline -not -regexp [dict keys $counts] {^[RX]$}]]
    set reference [dict exists $counts R]

    # Draw a reference alone, which is a diode, but refuse a pattern with
    # neither a reference nor an output
    if {[llength $outputs] == 0 && !$reference} {
        error "cascode_mirror: pattern '$pattern' has no output letter"
    }
    set gate [expr {$reference ? "REF" : "G"}]

    nipra::fresh $cellname

    # Device geometry from the PDK generator's rules. With the gate contact on
    # one end only the diffusion sits 0.095 um off the cell origin, away from
    # the contact.
    set track 0.30
    set half [expr {$track / 2.0}]
    set pitch 0.60
    set offset 0.095
    set diff_half [expr {max($l, $cascoded ? $lc : 0) / 2.0 + 0.34}]
    set column [expr {$l / 2.0 + 0.19}]
    set column_c [expr {$lc / 2.0 + 0.19}]
    set stub 0.13
    set to_gate 0.65
    set to_track 0.40
    set gap [nipra::dummy_gap $diff_half $gap]
    set step [expr {2.0 * $diff_half + $gap}]

    # Order the channel tracks: source next to the bottom row, then the middle
    # nodes, then the drains next to the cascode row. The reference sits in
    # the middle of the outputs.
    set middle [expr {([llength $outputs] + 1) / 2}]
    set letters [lreplace $outputs $middle -1 {*}[expr {$reference ? "R" : ""}]]
    set channel [list S]
    if {$cascoded} {
        foreach letter $letters {
            lappend channel M$letter
        }
    }
    foreach letter $letters {
        lappend channel [expr {$letter eq "R" ? "REF" : "D$letter"}]
    }
    set tracks_per_channel [llength $channel]

    # Assign the risers: outputs alternate left and right at mirrored slots
    set left [list S]
    set right [list S]
    set index 0
    foreach letter $outputs {
        set nets [list D$letter]
        if {$cascoded} {
            lappend nets M$letter
        }
        if {$index % 2 == 0} {
            lappend left {*}$nets
        } else {
            lappend right {*}$nets
        }
        incr index
    }
    if {$cascoded && $reference} {
        lappend left MR
    }
    lappend left $gate
    if {$cascoded} {
        lappend right CG
    }
    set riser_in 0.50
    set riser_step 0.70
    set slots [expr {max([llength $left], [llength $right])}]
    set margin_x [expr {max($space, $riser_in + ($slots - 1) * $riser_step + $track + 0.30)}]

    # Stack the rows from the bottom of the cell: the gate track, the bottom
    # row, the channel, then the cascode row and its gate track
    set rows [llength $pattern]
    set clear [expr {$half + 0.30}]
    set y [expr {$ring + max($clear, $space - $to_gate)}]
    set stacks {}
    for {set stack 0} {$stack < $rows} {incr stack} {
        set item [dict create gate $y]
        set low [expr {$y + $to_gate}]
        dict set item low $low
        dict set item bottom [expr {$low + $w / 2.0 - $offset}]
        set high [expr {$low + $w}]
        dict set item high $high
        set levels {}
        for {set index 0} {$index < $tracks_per_channel} {incr index} {
            lappend levels [expr {$high + $to_track + $index * $pitch}]
        }
        dict set item levels $levels
        set y [lindex $levels end]
        set top_diff $high
        if {$cascoded} {
            set low_c [expr {$y + $to_track}]
            dict set item low_c $low_c
            dict set item cascode [expr {$low_c + $wc / 2.0 + $offset}]
            set top_diff [expr {$low_c + $wc}]
            dict set item high_c $top_diff
            set y [expr {$top_diff + $to_gate}]
            dict set item cg $y
        }
        dict set item top $y
        lappend stacks $item
        set y [expr {$y + $pitch}]
    }
    set last [lindex $stacks end]
    set yhi [expr {max([dict get $last top] + $clear, $top_diff + $space) + $ring}]

    set count [expr {$columns + 2}]
    set x0 [expr {$ring + $margin_x + $diff_half}]
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [nipra::snap [expr {$x0 + $index * $step}]]
    }
    set xhi [expr {[lindex $xs end] + $diff_half + $margin_x + $ring}]

    # Place every unit, dummies at both row ends. The top row of the pattern
    # is the top stack.
    set device [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]]
    set master [magic::gencell_makecell sg13g2::sg13_hv_$kind {*}$device]
    if {$cascoded} {
        set device_c [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
            [dict create w $wc l $lc nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
        set master_c [magic::gencell_makecell sg13g2::sg13_hv_$kind {*}$device_c]
    }
    for {set stack 0} {$stack < $rows} {incr stack} {
        set item [lindex $stacks $stack]
        set row [lindex $pattern [expr {$rows - 1 - $stack}]]
        set names "D${row}D"
        for {set index 0} {$index < $count} {incr index} {
            set x [lindex $xs $index]
            set name [string index $names $index]
            set y [nipra::snap [dict get $item bottom]]
            box values $x $y $x $y
            getcell $master child 0 0 parent $x $y
            identify ${name}${stack}_${index}
            if {$cascoded} {
                set y [nipra::snap [dict get $item cascode]]
                box values $x $y $x $y
                getcell $master_c child 0 0 parent $x $y
                identify ${name}${stack}_${index}_cascode
            }
        }
    }
    select clear

    # Draw the ring
    set edge [expr {$ring + $space}]
    set box [list $edge $edge [expr {$xhi - $edge}] [expr {$yhi - $edge}]]
    if {$kind eq "pmos"} {
        nipra::nwell_ring {*}$box width $ring space $space
    } else {
        nipra::substrate_ring {*}$box width $ring space $space
    }

    # Tie the end dummies to the ring
    foreach index [list 0 [expr {$count - 1}]] {
        set x [lindex $xs $index]
        nipra::paint_um [expr {$x - $diff_half}] 0 [expr {$x + $diff_half}] $yhi m1
    }

    # Set the riser of every net
    set risers [dict create]
    set outer_left [expr {[lindex $xs 0] - $diff_half - $riser_in}]
    set outer_right [expr {[lindex $xs end] + $diff_half + $riser_in}]
    set slot 0
    foreach net $left {
        dict lappend risers $net [expr {$outer_left - $slot * $riser_step}]
        incr slot
    }
    set slot 0
    foreach net $right {
        dict lappend risers $net [expr {$outer_right + $slot * $riser_step}]
        incr slot
    }

    # Collect the tracks of every stack: net and y
    set tracks {}
    foreach item $stacks {
        lappend tracks $gate [dict get $item gate]
        foreach net $channel level [dict get $item levels] {
            lappend tracks $net $level
        }
        if {$cascoded} {
            lappend tracks CG [dict get $item cg]
        }
    }

    # Run each track from its riser across every unit
    set first [expr {[lindex $xs 1] - $diff_half}]
    set final [expr {[lindex $xs end-1] + $diff_half}]
    foreach {net y} $tracks {
        set xs_net [dict get $risers $net]
        set from [expr {min($first, [tcl::mathfunc::min {*}$xs_net] - $half)}]
        set to [expr {max($final, [tcl::mathfunc::max {*}$xs_net] + $half)}]
        nipra::paint_um $from [expr {$y - $half}] $to [expr {$y + $half}] m2
    }

    # Join each net's tracks on its metal3 risers
    set labels [dict create]
    set middle_y [expr {$yhi / 2.0}]
    foreach net [dict keys $risers] {
        set levels {}
        foreach {name y} $tracks {
            if {$name eq $net} {lappend levels $y}
        }
        set lo [tcl::mathfunc::min {*}$levels]
        set hi [tcl::mathfunc::max {*}$levels]

        # Run a one-track riser on past its via, towards the middle of the
        # cell, to give the port label room
        if {$hi - $lo < 0.70} {
            if {$lo > $middle_y} {
                set lo [expr {$hi - 0.70}]
                dict set labels $net [expr {$hi - 0.35}]
            } else {
                set hi [expr {$lo + 0.70}]
                dict set labels $net [expr {$lo + 0.35}]
            }
        } else {
            dict set labels $net [expr {$lo + 0.35}]
        }
        foreach x [dict get $risers $net] {
            nipra::paint_um [expr {$x - $half}] [expr {$lo - $half}] [expr {$x + $half}] [expr {$hi + $half}] m3
            foreach y $levels {
                nipra::via_um via2 $x $y
            }
        }
    }

    # Connect every unit to its tracks
    for {set stack 0} {$stack < $rows} {incr stack} {
        set item [lindex $stacks $stack]
        set row [lindex $pattern [expr {$rows - 1 - $stack}]]
        set levels [dict get $item levels]
        set low [dict get $item low]
        set high [dict get $item high]
        set source_y [lindex $levels [lsearch -exact $channel S]]
        for {set index 1} {$index <= $columns} {incr index} {
            set letter [string index $row [expr {$index - 1}]]
            set x [lindex $xs $index]

            # Cover an inner dummy with a strap on the source track
            if {$letter eq "X"} {
                set top [expr {$cascoded ? [dict get $item high_c] + 0.30 : $source_y + $half}]
                nipra::paint_um [expr {$x - $diff_half}] [expr {$low - 0.30}] [expr {$x + $diff_half}] $top m1
                nipra::via_um via1 $x $source_y
                continue
            }

            # Alternate the source side from column to column, so that every
            # drain column faces a drain or a dummy
            set side [expr {$index % 2 == 1 ? -1 : 1}]
            set drain_net [expr {$letter eq "R" ? "REF" : "D$letter"}]
            set upper_net [expr {$cascoded ? "M$letter" : $drain_net}]
            foreach {net x_column} [list S [expr {$x + $side * $column}] $upper_net [expr {$x - $side * $column}]] {
                set level [lindex $levels [lsearch -exact $channel $net]]
                nipra::paint_um [expr {$x_column - $stub}] [expr {$high - 0.30}] [expr {$x_column + $stub}] $level m1
                nipra::via_um via1 $x_column $level
            }

            # Drop the gate to the gate track below the row
            set level [dict get $item gate]
            nipra::paint_um [expr {$x - $half}] $level [expr {$x + $half}] [expr {$low - 0.20}] m1
            nipra::via_um via1 $x $level

            # Put the cascode source over the bottom drain, so that only
            # the middle node's stubs can meet in the channel
            if {$cascoded} {
                set low_c [dict get $item low_c]
                foreach {net x_column} [list M$letter [expr {$x - $side * $column_c}] $drain_net [expr {$x + $side * $column_c}]] {
                    set level [lindex $levels [lsearch -exact $channel $net]]
                    nipra::paint_um [expr {$x_column - $stub}] $level [expr {$x_column + $stub}] [expr {$low_c + 0.30}] m1
                    nipra::via_um via1 $x_column $level
                }
                set level [dict get $item cg]
                set high_c [dict get $item high_c]
                nipra::paint_um [expr {$x - $half}] [expr {$high_c + 0.20}] [expr {$x + $half}] $level m1
                nipra::via_um via1 $x $level
            }
        }
    }

    # Label the ports on their risers
    set ports [list $gate]
    if {$cascoded && $reference} {
        lappend ports MR
    }
    foreach letter $outputs {
        lappend ports D$letter
        if {$cascoded} {
            lappend ports M$letter
        }
    }
    if {$cascoded} {
        lappend ports CG
    }
    lappend ports S
    set index 0
    foreach net $ports {
        nipra::port_um $net [incr index] [lindex [dict get $risers $net] 0] [dict get $labels $net] m3
    }
    nipra::port_um $body [incr index] [expr {$ring / 2.0}] [expr {$ring / 2.0}] m1

    save $cellname
    return $cellname
}
