# Cascode current mirror

namespace eval nipra {}

proc nipra::cascode_mirror {cellname args} {
    set defaults {kind nmos w 3.0 l 20.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA} gap 0.40 space 1.00 ring 0.50}
    set opts [nipra::options cascode_mirror $defaults $args]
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

    nipra::ring_width_check cascode_mirror ring $ring thick
    if {$space < 0.21} {
        error "cascode_mirror: space $space is below the ring minimum of 0.21 um (Act.b)"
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

    # Order the cascode row from the letter counts, dummies and inner dummies
    # left out
    if {$cascoded} {
        set order [nipra::cascode_order [dict remove $counts X]]
    }

    nipra::fresh $cellname

    # Device geometry from the PDK generator's rules. With the gate contact on
    # one end only the diffusion sits 0.095 um off the cell origin, away from
    # the contact.
    set track 0.30
    set half [expr {$track / 2.0}]
    set offset 0.095
    set diff_half [expr {$l / 2.0 + 0.34}]
    set column [expr {$l / 2.0 + 0.19}]
    set stub 0.13
    set to_gate 0.65
    set to_track 0.40
    set gap_row [nipra::dummy_gap $diff_half $gap]
    set step [expr {2.0 * $diff_half + $gap_row}]
    if {$cascoded} {
        set diff_half_c [expr {$lc / 2.0 + 0.34}]
        set column_c [expr {$lc / 2.0 + 0.19}]
        set step_c [expr {2.0 * $diff_half_c + [nipra::dummy_gap $diff_half_c $gap]}]
    }

    # Space the tracks 1.0 um apart, because at 0.3 um the coupling between
    # neighbours is most of a middle node's or an output's load
    set spread 1.30

    # Split the outputs between the two halves of the channel
    set first_half {}
    set second_half {}
    set index 0
    foreach letter $outputs {
        if {$index % 2 == 0} {
            lappend first_half $letter
        } else {
            set second_half [linsert $second_half 0 $letter]
        }
        incr index
    }

    # Order the channel tracks of the bottom rows: S MA MR MB for a cascoded
    # mirror and DA REF DB S for a plain one. A cascoded mirror also has a
    # channel under its cascode row with a short middle-node track of every
    # letter and the cascode drain tracks, for example MA MR MB DA REF DB.
    set channel [list S]
    set cascode_channel {}
    if {$cascoded} {
        foreach letter $first_half {
            lappend channel M$letter
        }
        if {$reference} {
            lappend channel MR
        }
        foreach letter $second_half {
            lappend channel M$letter
        }
        set cascode_channel [lrange $channel 1 end]
        foreach letter $first_half {
            lappend cascode_channel D$letter
        }
        if {$reference} {
            lappend cascode_channel REF
        }
        foreach letter $second_half {
            lappend cascode_channel D$letter
        }
    } else {
        set channel {}
        foreach letter $first_half {
            lappend channel D$letter
        }
        if {$reference} {
            lappend channel REF
        }
        foreach letter $second_half {
            lappend channel D$letter
        }
        lappend channel S
    }

    # Assign the risers: outputs alternate left and right at mirrored slots
    set left [list S]
    set right [list S]
    set index 0
    foreach letter $outputs {
        set net [expr {$cascoded ? "M$letter" : "D$letter"}]
        if {$index % 2 == 0} {
            lappend left $net
        } else {
            lappend right $net
        }
        incr index
    }
    if {$cascoded && $reference} {
        lappend left MR
    }
    lappend left $gate
    set riser_in 0.50
    set riser_step 0.70
    set slots [expr {max([llength $left], [llength $right])}]
    set margin_x [expr {max($space, $riser_in + ($slots - 1) * $riser_step + $track + 0.30)}]

    # Stack the bottom rows from the bottom of the cell: the gate track, the
    # row and its channel
    set rows [llength $pattern]
    set clear [expr {$half + 0.30}]
    set y [expr {$ring + max($clear, $space - $to_gate)}]
    # Give each row only the tracks of its own letters. A plain row puts its
    # source track last, so that the next row's gate track faces the source
    # rather than an output. A cascoded row puts it between the two halves'
    # middle nodes, reversed in every other row from the top one down, so
    # that the two halves never run side by side, meet the next row's gate
    # track equally often, and the top row ends on the first middle node of
    # the cascode channel.
    set row_channels {}
    for {set stack 0} {$stack < $rows} {incr stack} {
        set row [lindex $pattern [expr {$rows - 1 - $stack}]]
        set row_channel {}
        foreach net $channel {
            set letter [expr {$net eq "REF" ? "R" : [string range $net 1 end]}]
            if {$net eq "S" || [string first $letter $row] >= 0} {
                lappend row_channel $net
            }
        }
        if {$cascoded} {
            set nets [lrange $row_channel 1 end]
            set first_count 0
            foreach letter [concat $first_half [expr {$reference ? "R" : ""}]] {
                if {[string first $letter $row] >= 0} {
                    incr first_count
                }
            }
            set row_channel [concat [lrange $nets 0 [expr {$first_count - 1}]] S [lrange $nets $first_count end]]
            if {($rows - 1 - $stack) % 2 == 0} {
                set row_channel [lreverse $row_channel]
            }
        }
        lappend row_channels $row_channel
    }

    # Keep the rows at one pitch, so that every letter's centroid stays at
    # the middle row whatever tracks each row carries. A shorter channel
    # leaves its spare room above its last track.
    set depth 1
    foreach row_channel [lrange $row_channels 0 end-1] {
        set depth [expr {max($depth, [llength $row_channel])}]
    }
    set stacks {}
    for {set stack 0} {$stack < $rows} {incr stack} {
        set item [dict create gate $y]
        set row_channel [lindex $row_channels $stack]
        dict set item channel $row_channel
        set low [expr {$y + $to_gate}]
        dict set item low $low
        dict set item bottom [expr {$low + $w / 2.0 - $offset}]
        set high [expr {$low + $w}]
        dict set item high $high
        set levels {}
        for {set index 0} {$index < [llength $row_channel]} {incr index} {
            lappend levels [expr {$high + $to_track + $index * $spread}]
        }
        dict set item levels $levels
        set y [lindex $levels end]
        if {$stack < $rows - 1} {
            set y [expr {$high + $to_track + ($depth - 1) * $spread}]
        }
        dict set item top $y
        lappend stacks $item
        set y [expr {$y + $spread}]
    }
    set top_diff $high

    # Put the cascode row above them, with its channel below it and its gate
    # track above it
    if {$cascoded} {
        set cascode_levels {}
        foreach net $cascode_channel {
            lappend cascode_levels $y
            set y [expr {$y + $spread}]
        }
        set low_c [expr {[lindex $cascode_levels end] + $to_track}]
        set cascode_y [expr {$low_c + $wc / 2.0 + $offset}]
        set top_diff [expr {$low_c + $wc}]
        set cg_y [expr {$top_diff + $to_gate}]
        set y $cg_y
    } else {
        set y [dict get [lindex $stacks end] top]
    }
    set yhi [expr {max($y + $clear, $top_diff + $space) + $ring}]

    # Centre the bottom rows and the cascode row on the cell. The middle-node
    # jumpers stand beside the cascode row on the side of their riser.
    set count [expr {$columns + 2}]
    set inner [expr {($count - 1) * $step / 2.0 + $diff_half}]
    set jumper_in 0.50
    if {$cascoded} {
        set count_c [expr {[string length $order] + 2}]
        set inner_c [expr {($count_c - 1) * $step_c / 2.0 + $diff_half_c}]
        set jumpers [expr {max([llength $left], [llength $right]) - 1}]
        set inner [expr {max($inner, $inner_c + $jumper_in + ($jumpers - 1) * $riser_step + $half)}]
    }
    set centre [nipra::snap [expr {$ring + $margin_x + $inner}]]
    set xhi [expr {$centre + $inner + $margin_x + $ring}]
    set xs {}
    if {$cascoded} {
        for {set index 0} {$index < $count} {incr index} {
            lappend xs [nipra::snap [expr {$centre + [nipra::snap [expr {($index - ($count - 1) / 2.0) * $step}]]}]]
        }
        set xs_c {}
        for {set index 0} {$index < $count_c} {incr index} {
            lappend xs_c [nipra::snap [expr {$centre + [nipra::snap [expr {($index - ($count_c - 1) / 2.0) * $step_c}]]}]]
        }
    } else {
        set x0 [expr {$ring + $margin_x + $diff_half}]
        for {set index 0} {$index < $count} {incr index} {
            lappend xs [nipra::snap [expr {$x0 + $index * $step}]]
        }
        set xhi [expr {[lindex $xs end] + $diff_half + $margin_x + $ring}]
    }

    # Check the latch-up distance of every row to the ring
    set rects {}
    foreach item $stacks {
        lappend rects [list [expr {[lindex $xs 0] - $diff_half}] [dict get $item low] \
            [expr {[lindex $xs end] + $diff_half}] [dict get $item high]]
    }
    if {$cascoded} {
        lappend rects [list [expr {[lindex $xs_c 0] - $diff_half_c}] $low_c \
            [expr {[lindex $xs_c end] + $diff_half_c}] $top_diff]
    }
    nipra::latchup_check cascode_mirror [list $ring $ring [expr {$xhi - $ring}] [expr {$yhi - $ring}]] $rects \
        "pattern '$pattern' with w=$w"

    # Place every unit, dummies at both row ends. The top row of the pattern
    # is the top stack.
    set device [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]]
    set master [magic::gencell_makecell sg13g2::sg13_hv_$kind {*}$device]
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
        }
    }
    if {$cascoded} {
        set device_c [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
            [dict create w $wc l $lc nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
        set master_c [magic::gencell_makecell sg13g2::sg13_hv_$kind {*}$device_c]
        set names "D${order}D"
        set y [nipra::snap $cascode_y]
        for {set index 0} {$index < $count_c} {incr index} {
            set x [lindex $xs_c $index]
            box values $x $y $x $y
            getcell $master_c child 0 0 parent $x $y
            identify [string index $names $index]_cascode_$index
        }
    }
    select clear

    # Draw the ring
    set edge [expr {$ring + $space}]
    nipra::device_ring $kind $edge $edge [expr {$xhi - $edge}] [expr {$yhi - $edge}] $ring $space

    # Tie the end dummies to the ring, those of the bottom rows downwards and
    # those of the cascode row upwards
    set strap_top $yhi
    if {$cascoded} {
        set strap_top [expr {[dict get [lindex $stacks end] top] + $half}]
    }
    foreach index [list 0 [expr {$count - 1}]] {
        set x [lindex $xs $index]
        nipra::paint_um [expr {$x - $diff_half}] 0 [expr {$x + $diff_half}] $strap_top m1
    }
    if {$cascoded} {
        foreach index [list 0 [expr {$count_c - 1}]] {
            set x [lindex $xs_c $index]
            nipra::paint_um [expr {$x - $diff_half_c}] [expr {$low_c - 0.30}] [expr {$x + $diff_half_c}] $yhi m1
        }
    }

    # Set the riser of every net
    set risers [dict create]
    set outer_left [expr {$centre - $inner - $riser_in}]
    set outer_right [expr {$centre + $inner + $riser_in}]
    if {!$cascoded} {
        set outer_left [expr {[lindex $xs 0] - $diff_half - $riser_in}]
        set outer_right [expr {[lindex $xs end] + $diff_half + $riser_in}]
    }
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

    # Collect the tracks that the risers join: net and y
    set tracks {}
    foreach item $stacks {
        lappend tracks $gate [dict get $item gate]
        foreach net [dict get $item channel] level [dict get $item levels] {
            lappend tracks $net $level
        }
    }

    # Run every track at least over the first output risers on both sides.
    # Each output track then runs beside its neighbours over the same length,
    # whichever side its riser is on.
    set first [expr {$outer_left - $riser_step - $half}]
    set final [expr {$outer_right + $riser_step + $half}]
    foreach {net y} $tracks {
        set xs_net [dict get $risers $net]
        set from [expr {min($first, [tcl::mathfunc::min {*}$xs_net] - $half)}]
        set to [expr {max($final, [tcl::mathfunc::max {*}$xs_net] + $half)}]
        nipra::paint_um $from [expr {$y - $half}] $to [expr {$y + $half}] m2
    }

    # Find the contact columns of the cascode row: net, x of the column, and
    # the x of the gate
    set labels [dict create]
    if {$cascoded} {
        set contacts {}
        set gates {}
        for {set index 1} {$index < $count_c - 1} {incr index} {
            set letter [string index $order [expr {$index - 1}]]
            set x [lindex $xs_c $index]
            set side [expr {$index % 2 == 1 ? -1 : 1}]
            set drain_net [expr {$letter eq "R" ? "REF" : "D$letter"}]
            lappend contacts M$letter [expr {$x - $side * $column_c}] $drain_net [expr {$x + $side * $column_c}]
            lappend gates $x
        }

        # Run each short track of the cascode channel only over its own
        # contacts. A middle-node track goes on to its jumper beside the row,
        # and the reference's drain track on to the gate riser.
        set jumper_x [dict create]
        foreach side_nets [list $left $right] sign {-1 1} {
            set slot 0
            foreach net [lrange $side_nets 1 end] {
                if {[string index $net 0] eq "M"} {
                    dict set jumper_x $net [expr {$centre + $sign * ($inner_c + $jumper_in + $slot * $riser_step)}]
                    incr slot
                }
            }
        }
        set spans [dict create]
        foreach net $cascode_channel level $cascode_levels {
            set found {}
            foreach {name x} $contacts {
                if {$name eq $net} {lappend found $x}
            }
            if {[dict exists $jumper_x $net]} {
                lappend found [dict get $jumper_x $net]
            } elseif {$net eq "REF"} {
                lappend found {*}[dict get $risers REF]
                lappend tracks REF $level
            } else {

                # Give the drain track room for its port label beyond its
                # leftmost contact
                lappend found [expr {[tcl::mathfunc::min {*}$found] - 0.70}]
                dict set labels $net [list [expr {[tcl::mathfunc::min {*}$found] + 0.10}] $level]
            }
            set from [expr {[tcl::mathfunc::min {*}$found] - $half}]
            set to [expr {[tcl::mathfunc::max {*}$found] + $half}]
            nipra::paint_um $from [expr {$level - $half}] $to [expr {$level + $half}] m2
        }

        # Join each short middle-node track to its track in the highest
        # bottom row that has one, with a metal3 jumper
        foreach {net x} $jumper_x {
            foreach item $stacks {
                set at [lsearch -exact [dict get $item channel] $net]
                if {$at >= 0} {
                    set lo [lindex [dict get $item levels] $at]
                }
            }
            set hi [lindex $cascode_levels [lsearch -exact $cascode_channel $net]]
            nipra::paint_um [expr {$x - $half}] [expr {$lo - $half}] [expr {$x + $half}] [expr {$hi + $half}] m3
            nipra::via_um via2 $x $lo
            nipra::via_um via2 $x $hi
        }

        # Run the cascode gate track over the row, and on to the left for its
        # port label
        set from [expr {[tcl::mathfunc::min {*}$gates] - 0.70}]
        set to [expr {[tcl::mathfunc::max {*}$gates] + $half}]
        nipra::paint_um [expr {$from - $half}] [expr {$cg_y - $half}] $to [expr {$cg_y + $half}] m2
        dict set labels CG [list [expr {$from + 0.10}] $cg_y]
    }

    # Join each net's tracks on its metal3 risers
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
        set x [lindex [dict get $risers $net] 0]
        if {$hi - $lo < 0.70} {
            if {$lo > $middle_y} {
                set lo [expr {$hi - 0.70}]
                dict set labels $net [list $x [expr {$hi - 0.35}]]
            } else {
                set hi [expr {$lo + 0.70}]
                dict set labels $net [list $x [expr {$lo + 0.35}]]
            }
        } else {
            dict set labels $net [list $x [expr {$lo + 0.35}]]
        }
        foreach x [dict get $risers $net] {
            nipra::paint_um [expr {$x - $half}] [expr {$lo - $half}] [expr {$x + $half}] [expr {$hi + $half}] m3
            foreach y $levels {
                nipra::via_um via2 $x $y
            }
        }
    }

    # Put a metal3 label pad on the short tracks that have no riser
    foreach net [dict keys $labels] {
        if {![dict exists $risers $net]} {
            lassign [dict get $labels $net] x y
            nipra::via_um via2 [expr {$x + 0.20}] $y
            nipra::paint_um $x [expr {$y - $half}] [expr {$x + 0.70}] [expr {$y + $half}] m3
            dict set labels $net [list [expr {$x + 0.35}] $y]
        }
    }

    # Connect every bottom unit to its tracks
    for {set stack 0} {$stack < $rows} {incr stack} {
        set item [lindex $stacks $stack]
        set row [lindex $pattern [expr {$rows - 1 - $stack}]]
        set levels [dict get $item levels]
        set low [dict get $item low]
        set high [dict get $item high]
        set row_channel [dict get $item channel]
        set source_y [lindex $levels [lsearch -exact $row_channel S]]
        for {set index 1} {$index <= $columns} {incr index} {
            set letter [string index $row [expr {$index - 1}]]
            set x [lindex $xs $index]

            # Cover an inner dummy with a strap on the source track
            if {$letter eq "X"} {
                nipra::paint_um [expr {$x - $diff_half}] [expr {$low - 0.30}] [expr {$x + $diff_half}] [expr {$source_y + $half}] m1
                nipra::via_um via1 $x $source_y
                continue
            }

            # Alternate the source side from column to column, so that every
            # drain column faces a drain or a dummy
            set side [expr {$index % 2 == 1 ? -1 : 1}]
            set drain_net [expr {$letter eq "R" ? "REF" : "D$letter"}]
            set upper_net [expr {$cascoded ? "M$letter" : $drain_net}]
            foreach {net x_column} [list S [expr {$x + $side * $column}] $upper_net [expr {$x - $side * $column}]] {
                set level [lindex $levels [lsearch -exact $row_channel $net]]
                nipra::paint_um [expr {$x_column - $stub}] [expr {$high - 0.30}] [expr {$x_column + $stub}] $level m1
                nipra::via_um via1 $x_column $level
            }

            # Drop the gate to the gate track below the row
            set level [dict get $item gate]
            nipra::paint_um [expr {$x - $half}] $level [expr {$x + $half}] [expr {$low - 0.20}] m1
            nipra::via_um via1 $x $level
        }
    }

    # Connect every cascode unit: source and drain down to the cascode
    # channel, gate up to its track
    if {$cascoded} {
        foreach {net x_column} $contacts {
            set level [lindex $cascode_levels [lsearch -exact $cascode_channel $net]]
            nipra::paint_um [expr {$x_column - $stub}] $level [expr {$x_column + $stub}] [expr {$low_c + 0.30}] m1
            nipra::via_um via1 $x_column $level
        }
        foreach x $gates {
            nipra::paint_um [expr {$x - $half}] [expr {$top_diff + 0.20}] [expr {$x + $half}] $cg_y m1
            nipra::via_um via1 $x $cg_y
        }
    }

    # Label the ports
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
        lassign [dict get $labels $net] x y
        nipra::port_um $net [incr index] $x $y m3
    }
    nipra::port_um $body [incr index] [expr {$ring / 2.0}] [expr {$ring / 2.0}] m1

    save $cellname
    return $cellname
}
