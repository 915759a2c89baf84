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
    set lower [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $type]
    set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $type]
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

proc nipra::port_spots {cellname} {
    # Find every port label of a cell: name, x, y and metal level, in the
    # cell's own coordinates
    load $cellname -silent
    units microns
    select top cell
    set spots [dict create]
    set last [port last]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        lassign [box values] x y
        select clear
        box values $x $y $x $y
        select area labels
        set found [setlabel text]
        set layer [lindex [setlabel layer] 0]
        select clear
        if {[lindex $found 0] ne $name || ![regexp {^metal([1-5])$} $layer -> level]} {
            error "port_spots: port $name of $cellname has no metal label of its own"
        }
        dict set spots $name [list $x $y $level]
        if {$index == $last} {
            break
        }
    }
    return $spots
}

proc nipra::stack_starts {cellname spots top} {
    # Find the metal level at which a via stack starts on each spot, going up
    # through any via that the cell already has there, and refuse a spot where
    # the cell's own metal lies within 0.35 um on a level that the stack
    # passes. The cell is probed flat, because device cells hold metal too.
    set probe ${cellname}_probe
    load $cellname -silent
    flatten $probe
    load $probe -silent
    units microns
    set holds {
        1 {metal1 via1}
        2 {metal2 via1 via2}
        3 {metal3 via2 via3}
        4 {metal4 via3 via4}
        5 {metal5 via4}
    }
    set starts [dict create]
    dict for {name spot} $spots {
        lassign $spot x y level
        while {$level < $top && "via$level" in [nipra::types_at $x $y 0.005]} {
            incr level
        }
        set near [nipra::types_at $x $y 0.35]
        for {set above [expr {$level + 1}]} {$above <= $top} {incr above} {
            foreach type [dict get $holds $above] {
                if {$type in $near} {
                    error "stack_starts: $type of $cellname lies within 0.35 um of the stack on port $name"
                }
            }
        }
        dict set starts $name [list $x $y $level]
    }
    load $cellname -silent
    cellname delete $probe
    return $starts
}

proc nipra::types_at {x y half} {
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    select clear
    select area
    set types [lindex [what -list] 0]
    select clear
    return $types
}

proc nipra::stack_um {x y from to} {
    # Paint vias from metal level from up to level to, and lengthen each
    # landing to 0.30 by 0.50 um, which clears the minimum metal area
    for {set level $from} {$level < $to} {incr level} {
        nipra::via_um via$level $x $y
        nipra::paint_um [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] m[expr {$level + 1}]
    }
}

namespace eval nipra {
    variable wires {}
}

proc nipra::wires_clear {} {
    variable wires
    set wires {}
}

proc nipra::wire {net layer x0 y0 x1 y1 {space 0.30}} {
    # Paint a wire box and refuse one that comes closer than space to another
    # net's wire on the same layer, among those painted since wires_clear
    variable wires
    if {$layer ni {m1 m2 m3 m4 m5}} {
        error "wire: unknown layer '$layer' for net $net"
    }
    foreach name {x0 y0 x1 y1 space} {
        if {![string is double -strict [set $name]]} {
            error "wire: $name of net $net is not a number: '[set $name]'"
        }
        set $name [nipra::snap [set $name]]
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "wire: $layer of $net at $x0 $y0 $x1 $y1 is empty"
    }
    foreach {other other_layer a0 b0 a1 b1} $wires {
        if {$other ne $net && $other_layer eq $layer
                && $x0 < $a1 + $space - 0.001 && $a0 < $x1 + $space - 0.001
                && $y0 < $b1 + $space - 0.001 && $b0 < $y1 + $space - 0.001} {
            error "wire: $layer of $net at $x0 $y0 $x1 $y1 runs into $other at $a0 $b0 $a1 $b1"
        }
    }
    lappend wires $net $layer $x0 $y0 $x1 $y1
    nipra::paint_um $x0 $y0 $x1 $y1 $layer
}

proc nipra::placed_port {starts placement port} {
    # Return a port's stack start (x y level) in the parent, from the part's
    # own starts and its placement: dx dy and the signs sx sy of its mirroring
    if {![dict exists $starts $port]} {
        error "placed_port: no port $port (ports: [dict keys $starts])"
    }
    if {[llength $placement] != 4} {
        error "placed_port: placement '$placement' is not dx dy sx sy"
    }
    lassign $placement dx dy sx sy
    foreach name {dx dy} {
        if {![string is double -strict [set $name]]} {
            error "placed_port: $name '[set $name]' is not a number"
        }
    }
    if {$sx ni {1 -1} || $sy ni {1 -1}} {
        error "placed_port: mirror signs '$sx $sy' are not 1 or -1"
    }
    lassign [dict get $starts $port] x y level
    return [list [nipra::snap [expr {$dx + $sx * $x}]] [nipra::snap [expr {$dy + $sy * $y}]] $level]
}

proc nipra::device_ring {kind xlo ylo xhi yhi width space} {
    # Enclose pmos devices in an n-well ring and nmos devices in a substrate ring
    if {$kind eq "pmos"} {
        return [nipra::nwell_ring $xlo $ylo $xhi $yhi width $width space $space]
    }
    return [nipra::substrate_ring $xlo $ylo $xhi $yhi width $width space $space]
}

# Merge a ring's options into its defaults, refusing names it does not know
proc nipra::ring_options {name defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$name: options come in name and value pairs, got '$arguments'"
    }
    foreach key [dict keys $arguments] {
        if {![dict exists $defaults $key]} {
            error "$name: unknown option '$key' (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $arguments]
}

# Check a ring's box and sizes
proc nipra::ring_check {name xlo ylo xhi yhi width space} {
    foreach item {xlo ylo xhi yhi width space} {
        if {![string is double -strict [set $item]]} {
            error "$name: $item must be a number, got '[set $item]'"
        }
    }
    if {$xhi <= $xlo || $yhi <= $ylo} {
        error "$name: empty box $xlo $ylo $xhi $yhi"
    }
    if {$width < 0.30} {
        error "$name: width $width is below 0.30 um, a 0.16 um contact with 0.07 um of diffusion each side (Cnt.a, Cnt.c)"
    }
    if {$space < 0.21} {
        error "$name: space $space is below the 0.21 um diffusion spacing (Act.b)"
    }
}

# Find the ring's outer box around an enclosed box
proc nipra::ring_box {xlo ylo xhi yhi width space} {
    set margin [expr {$width + $space}]
    return [list [nipra::snap [expr {$xlo - $margin}]] [nipra::snap [expr {$ylo - $margin}]] \
                [nipra::snap [expr {$xhi + $margin}]] [nipra::snap [expr {$yhi + $margin}]]]
}

# Paint diffusion, metal1 and a contact row on the four sides of a ring
proc nipra::ring_paint {xlo ylo xhi yhi width diff contact} {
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

    # Keep the contact rows out of the corners, where two rows would cross
    foreach {x0 y0 x1 y1} [list \
        [expr {$xlo + $width}] [expr {$ylo + $inset}] [expr {$xhi - $width}] [expr {$ylo + $inset + $cut}] \
        [expr {$xlo + $width}] [expr {$yhi - $inset - $cut}] [expr {$xhi - $width}] [expr {$yhi - $inset}] \
        [expr {$xlo + $inset}] [expr {$ylo + $width}] [expr {$xlo + $inset + $cut}] [expr {$yhi - $width}] \
        [expr {$xhi - $inset - $cut}] [expr {$ylo + $width}] [expr {$xhi - $inset}] [expr {$yhi - $width}]] {
        nipra::paint_um $x0 $y0 $x1 $y1 $contact
    }
}

proc nipra::cascode_order {counts} {
    # Interleave the outputs in one half of the row, put the reference's half
    # next to the centre and the one letter of odd count on it, then mirror
    set odd {}
    foreach letter [lsort [dict keys $counts]] {
        if {[dict get $counts $letter] % 2} {
            lappend odd $letter
        }
    }
    if {[llength $odd] > 1} {
        error "cascode_mirror: letters [join $odd {, }] have odd counts, so the cascode row cannot read the same from both ends (at most one letter may have an odd count)"
    }
    set outputs [lsort [lsearch -all -inline -not -exact [dict keys $counts] R]]
    set left [dict create]
    foreach letter $outputs {
        dict set left $letter [expr {[dict get $counts $letter] / 2}]
    }
    set half ""
    while {[tcl::mathop::+ 0 {*}[dict values $left]] > 0} {
        foreach letter $outputs {
            if {[dict get $left $letter] > 0} {
                append half $letter
                dict incr left $letter -1
            }
        }
    }
    if {[dict exists $counts R]} {
        append half [string repeat R [expr {[dict get $counts R] / 2}]]
    }
    return "$half[join $odd {}][string reverse $half]"
}
