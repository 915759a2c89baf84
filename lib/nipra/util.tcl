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

proc nipra::port_spots {cellname {names {}}} {
    # Find every port label of a cell, or the labels of the given names in a
    # cell read from GDS, which has labels but no ports: name, x, y and metal
    # level, in the cell's own coordinates
    load $cellname -silent
    units microns
    select top cell
    box values 0 0 0 0
    if {[llength $names] == 0} {
        set last [port last]
        for {set index [port first]} {$index >= 0} {set index [port $index next]} {
            lappend names [port $index name]
            if {$index == $last} {
                break
            }
        }
    }
    set spots [dict create]
    foreach name $names {
        box values 0 0 0 0
        findlabel $name
        lassign [box values] x y
        select clear
        box values $x $y $x $y
        select area labels
        set found [setlabel text]
        set layer [lindex [setlabel layer] 0]
        select clear
        if {[lindex $found 0] ne $name || ![regexp {^metal([1-7])$} $layer -> level]} {
            error "port_spots: port $name of $cellname has no metal label of its own"
        }
        dict set spots $name [list $x $y $level]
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
        5 {metal5 via4 via5}
        6 {metal6 via5 via6}
        7 {metal7 via6}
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
    if {$layer ni {m1 m2 m3 m4 m5}} {
        error "wire: unknown layer '$layer' for net $net"
    }
    nipra::guarded $net $layer $x0 $y0 $x1 $y1 $space
}

proc nipra::top_wire {net x0 y0 x1 y1} {
    # Paint a TopMetal1 (metal6) wire, at least 1.64 um wide and 1.64 um from
    # another net's TopMetal1 (TM1.a, TM1.b), under the same guard as wire
    foreach {name a b} [list width $x0 $x1 height $y0 $y1] {
        if {[string is double -strict $a] && [string is double -strict $b] && $b - $a < 1.64 - 1e-9} {
            error "wire: m6 of $net at $x0 $y0 $x1 $y1 is narrower than 1.64 um (TM1.a)"
        }
    }
    nipra::guarded $net m6 $x0 $y0 $x1 $y1 1.64
}

proc nipra::guarded {net layer x0 y0 x1 y1 space} {
    variable wires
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

# Merge a generator's options into its defaults, refusing names it does not know
proc nipra::options {name defaults arguments} {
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
proc nipra::ring_check {name xlo ylo xhi yhi width space {oxide thick}} {
    foreach item {xlo ylo xhi yhi width space} {
        if {![string is double -strict [set $item]]} {
            error "$name: $item must be a number, got '[set $item]'"
        }
    }
    if {$xhi <= $xlo || $yhi <= $ylo} {
        error "$name: empty box $xlo $ylo $xhi $yhi"
    }
    nipra::ring_width_check $name width $width $oxide
    if {$space < 0.21} {
        error "$name: space $space is below the 0.21 um diffusion spacing (Act.b)"
    }
}

# Refuse a ring narrower than its oxide allows. A thick-oxide ring needs 0.32 um,
# because the thick-oxide layer over it grows 0.27 um each side and must be
# 0.86 um wide (TGO.f).
proc nipra::ring_width_check {name parameter width oxide} {
    set least [expr {$oxide eq "thick" ? 0.32 : 0.30}]
    if {![string is double -strict $width]} {
        error "$name: $parameter must be a number, got '$width'"
    }
    if {$width < $least - 1e-9} {
        if {$oxide eq "thick"} {
            error "$name: $parameter $width is below 0.32 um, the thick-oxide ring whose oxide layer is 0.86 um wide (TGO.f)"
        }
        error "$name: $parameter $width is below 0.30 um, a 0.16 um contact with 0.07 um of diffusion each side (Cnt.a, Cnt.c)"
    }
}

# Refuse a ring that comes within 0.25 um of what it encloses. The room is
# measured on the cell as drawn so far, flattened, so that a device's gate
# head or a pad beside the given box counts. It holds M1.e between the ring's
# wide metal1 and other metal1, and pSD.j1, which keeps the ring's p+ implant
# 0.40 um from a thick-oxide nmos gate whose poly ends 0.18 um past its
# diffusion. Wells and metal2 and above may cross a ring.
namespace eval nipra {
    variable ring_room 0.25
}

proc nipra::ring_room_check {name outer width space} {
    variable ring_room
    set cell [cellname list self]
    set probe ${cell}_ring_room
    flatten $probe
    load $probe -silent
    units microns
    lassign $outer x0 y0 x1 y1
    set room $ring_room
    set sides [dict create \
        bottom [list [expr {$x0 - $room}] [expr {$y0 - $room}] [expr {$x1 + $room}] [expr {$y0 + $width + $room}]] \
        top [list [expr {$x0 - $room}] [expr {$y1 - $width - $room}] [expr {$x1 + $room}] [expr {$y1 + $room}]] \
        left [list [expr {$x0 - $room}] [expr {$y0 - $room}] [expr {$x0 + $width + $room}] [expr {$y1 + $room}]] \
        right [list [expr {$x1 - $width - $room}] [expr {$y0 - $room}] [expr {$x1 + $room}] [expr {$y1 + $room}]]]
    set crossing {}
    dict for {side area} $sides {
        box values {*}$area
        select clear
        select area
        set types [lsearch -all -inline -not -regexp [lindex [what -list] 0] \
            {^(nwell|pwell|dnwell|metal[2-9]|via[1-9]|m[2-9]contact|mimcap|mimcapcontact|comment|.*fill|fillblock)$}]
        select clear
        if {[llength $types] > 0} {
            lappend crossing "$side ([join [lsort -unique $types] {, }])"
        }
    }
    load $cell -silent
    cellname delete $probe
    units microns
    if {[llength $crossing] > 0} {
        error "$name: space $space brings the ring within $room um of what it encloses on the [join $crossing {, }] side; the box must hold every device, gate head and metal1 pad, at least $room um from the ring (M1.e, pSD.j1)"
    }
}

# Refuse devices whose diffusion lies further than 20 um from the tie ring at
# any point (LU.a for p+ diffusion in the n-well, LU.b for n+ diffusion).
# rects are diffusion boxes inside the ring's inner edge; hint names the
# parameters that set the distance.
proc nipra::latchup_check {name inner rects hint} {
    lassign $inner x0 y0 x1 y1
    set xmid [expr {($x0 + $x1) / 2.0}]
    set ymid [expr {($y0 + $y1) / 2.0}]
    set worst 0.0
    foreach rect $rects {
        lassign $rect a b c d
        set x [expr {min(max($xmid, $a), $c)}]
        set y [expr {min(max($ymid, $b), $d)}]
        set reach [expr {min(min($x - $x0, $x1 - $x), min($y - $y0, $y1 - $y))}]
        if {$reach > $worst} {
            set worst $reach
            set at [list $x $y]
        }
    }
    if {$worst > 20.0 + 1e-9} {
        error [format "%s: %s puts diffusion at (%.3f, %.3f) um %.3f um from the tie ring, further than the 20 um that LU.a and LU.b allow" \
            $name $hint {*}$at $worst]
    }
    return $worst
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

    # Keep the contact rows out of the corners, where two rows would cross.
    # Magic puts the cuts of a row on a fixed grid, so a row may start right
    # at its end, and in a ring narrower than 0.415 um the last cuts of two
    # rows would then be less than 0.18 um apart across the corner (Cnt.b).
    # Such rows stop further short.
    set short [expr {max(0.0, ceil((0.18 / sqrt(2.0) - $inset) / 0.005) * 0.005)}]
    set start [expr {$width + $short}]
    foreach {x0 y0 x1 y1} [list \
        [expr {$xlo + $start}] [expr {$ylo + $inset}] [expr {$xhi - $start}] [expr {$ylo + $inset + $cut}] \
        [expr {$xlo + $start}] [expr {$yhi - $inset - $cut}] [expr {$xhi - $start}] [expr {$yhi - $inset}] \
        [expr {$xlo + $inset}] [expr {$ylo + $start}] [expr {$xlo + $inset + $cut}] [expr {$yhi - $start}] \
        [expr {$xhi - $inset - $cut}] [expr {$ylo + $start}] [expr {$xhi - $inset}] [expr {$yhi - $start}]] {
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

# Placement of signed-off or freshly drawn parts in a parent cell, and the
# via stacks, trunks and spines that wire their ports. The parts' bounding
# boxes, port stacks and placements are kept here, so that every build
# script that places parts (the buffer, the section) uses the same code. A
# part placed more than once takes an instance name, and the procedures
# below that take a placed part take that name.
namespace eval nipra {
    variable bounds [dict create]
    variable stacks [dict create]
    variable offsets [dict create]
    variable instances [dict create]
    variable probes {}
}

proc nipra::parts_clear {} {
    variable bounds
    variable stacks
    variable offsets
    variable instances
    variable probes
    foreach probe $probes {
        if {[cellname list exists $probe] ne 0} {
            cellname delete $probe
        }
    }
    set bounds [dict create]
    set stacks [dict create]
    set offsets [dict create]
    set instances [dict create]
    set probes {}
}

proc nipra::part_read {part {top 4} {names {}}} {
    # Find where each port of a part starts its via stack to metal level top,
    # and the part's bounding box, wells included. A part read from GDS has
    # labels but no ports, so its names are given.
    variable bounds
    variable stacks
    dict set stacks $part [nipra::stack_starts $part [nipra::port_spots $part $names] $top]
    load $part -silent
    select top cell
    dict set bounds $part [box values]
    select clear
}

proc nipra::part_of {name} {
    # Return the part of an instance, or the part itself
    variable instances
    if {[dict exists $instances $name]} {
        return [dict get $instances $name]
    }
    return $name
}

proc nipra::place {part x y {orient ""} {name ""}} {
    # Place a part with the lower left corner of its bounding box at x, y,
    # mirrored left to right (h) or top to bottom (v) if asked, under its own
    # name or an instance name
    variable bounds
    variable offsets
    variable instances
    if {$name eq ""} {
        set name $part
        set id ${part}_0
    } else {
        set id $name
    }
    if {[dict exists $offsets $name]} {
        error "place: $name is placed already"
    }
    lassign [dict get $bounds $part] x0 y0 x1 y1
    set sx [expr {[string first h $orient] >= 0 ? -1 : 1}]
    set sy [expr {[string first v $orient] >= 0 ? -1 : 1}]
    set dx [nipra::snap [expr {$sx > 0 ? $x - $x0 : $x + $x1}]]
    set dy [nipra::snap [expr {$sy > 0 ? $y - $y0 : $y + $y1}]]
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $part child 0 0 parent $dx $dy
    } else {
        getcell $part $orient child 0 0 parent $dx $dy
    }
    identify $id
    select clear
    dict set offsets $name [list $dx $dy $sx $sy]
    dict set instances $name $part
}

proc nipra::extent {name} {
    # Return a placed part's bounding box in the parent
    variable bounds
    variable offsets
    lassign [dict get $bounds [nipra::part_of $name]] x0 y0 x1 y1
    lassign [dict get $offsets $name] dx dy sx sy
    set xs [list [expr {$dx + $sx * $x0}] [expr {$dx + $sx * $x1}]]
    set ys [list [expr {$dy + $sy * $y0}] [expr {$dy + $sy * $y1}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc nipra::width {name} {
    variable bounds
    lassign [dict get $bounds [nipra::part_of $name]] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc nipra::height {name} {
    variable bounds
    lassign [dict get $bounds [nipra::part_of $name]] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

proc nipra::pin {net name port} {
    # Stack vias from a placed part's port up to metal4 and return the point
    variable stacks
    variable offsets
    lassign [nipra::placed_port [dict get $stacks [nipra::part_of $name]] [dict get $offsets $name] $port] x y level
    nipra::stack_um $x $y $level 4
    nipra::wire $net m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    return [list $x $y]
}

proc nipra::trunk {net y width points} {
    # Join points on a metal4 trunk at y, dropping to it from each point on
    # metal5
    set half [expr {$width / 2.0}]
    set xs {}
    foreach point $points {
        lassign $point x yp
        lappend xs $x
        if {abs($yp - $y) > 0.001} {
            nipra::wire $net m5 [expr {$x - 0.15}] [expr {min($yp, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($yp, $y) + 0.15}]
            nipra::via_um via4 $x $yp
            nipra::via_um via4 $x $y
        }
    }
    set from [expr {[tcl::mathfunc::min {*}$xs] - max($half, 0.15)}]
    set to [expr {[tcl::mathfunc::max {*}$xs] + max($half, 0.15)}]
    nipra::wire $net m4 $from [expr {$y - $half}] $to [expr {$y + $half}]
    return [list [expr {($from + $to) / 2.0}] $y]
}

proc nipra::spine {net x width points} {
    # Join points on a metal5 spine at x, reaching it from each point on
    # metal4
    set half [expr {$width / 2.0}]
    set ys {}
    foreach point $points {
        lassign $point xp y
        lappend ys $y
        if {abs($xp - $x) > 0.001} {
            nipra::wire $net m4 [expr {min($xp, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($xp, $x) + 0.15}] [expr {$y + 0.15}]
        }
        nipra::via_um via4 $x $y
    }
    set from [expr {[tcl::mathfunc::min {*}$ys] - max($half, 0.15)}]
    set to [expr {[tcl::mathfunc::max {*}$ys] + max($half, 0.15)}]
    nipra::wire $net m5 [expr {$x - $half}] $from [expr {$x + $half}] $to
    return [list $x [expr {($from + $to) / 2.0}]]
}

proc nipra::spot {name port} {
    # Return a port of a placed part in the parent, without drawing
    variable stacks
    variable offsets
    return [lrange [nipra::placed_port [dict get $stacks [nipra::part_of $name]] [dict get $offsets $name] $port] 0 1]
}

proc nipra::top {name} {
    return [lindex [nipra::extent $name] 3]
}

proc nipra::right {name} {
    return [lindex [nipra::extent $name] 2]
}

proc nipra::highest {name {below ""}} {
    # Return the highest port of a placed part below y, or below its top if
    # no y is given
    variable stacks
    set high [lindex [nipra::extent $name] 1]
    foreach port [dict keys [dict get $stacks [nipra::part_of $name]]] {
        set y [lindex [nipra::spot $name $port] 1]
        if {($below eq "" || $y < $below) && $y > $high} {
            set high $y
        }
    }
    return $high
}

proc nipra::lowest {name {above ""}} {
    # Return the lowest port of a placed part above y, or above its bottom
    variable stacks
    set low [nipra::top $name]
    foreach port [dict keys [dict get $stacks [nipra::part_of $name]]] {
        set y [lindex [nipra::spot $name $port] 1]
        if {($above eq "" || $y > $above) && $y < $low} {
            set low $y
        }
    }
    return $low
}

proc nipra::tag {name x y layer} {
    # Label a net (not a port) at a point
    box values [nipra::snap $x] [nipra::snap $y] [nipra::snap $x] [nipra::snap $y]
    label $name c $layer
}

proc nipra::joint {x y} {
    # Join a supply trunk and a supply spine where they cross with a 3 by 3
    # via4 array
    foreach dx {-0.5 0 0.5} {
        foreach dy {-0.5 0 0.5} {
            nipra::via_um via4 [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

proc nipra::local {part port {orient ""}} {
    # Return a port of a part relative to the lower left corner of its
    # bounding box, before it is placed, mirrored left to right (h) or top to
    # bottom (v) if asked
    variable stacks
    variable bounds
    set part [nipra::part_of $part]
    lassign [dict get $stacks $part $port] x y
    lassign [dict get $bounds $part] x0 y0 x1 y1
    set u [expr {[string first h $orient] >= 0 ? $x1 - $x : $x - $x0}]
    set v [expr {[string first v $orient] >= 0 ? $y1 - $y : $y - $y0}]
    return [list $u $v]
}

# Paint types of each metal level, with the vias that carry it, as Magic
# names them
namespace eval nipra {
    variable level_types {
        m1 {^(metal1|rmetal1|via1|m1fill|.*c|.*cont)$}
        m2 {^(metal2|rmetal2|via1|via2|m2fill)$}
        m3 {^(metal3|rmetal3|via2|via3|m3fill)$}
        m4 {^(metal4|rmetal4|via3|via4|m4fill)$}
        m5 {^(metal5|rm5|via4|via5|m5fill|mimcap|mimcapcontact)$}
        m6 {^(metal6|rm6|via5|via6|m6fill|mimcapcontact)$}
    }
}

proc nipra::part_types {name layer x0 y0 x1 y1} {
    # Return the paint types of one metal level that a placed part holds in a
    # box of the parent. The part is probed flat, once, in a copy of its own.
    variable offsets
    variable probes
    variable level_types
    set part [nipra::part_of $name]
    set probe ${part}_flat
    set here [cellname list self]
    if {$probe ni $probes} {
        load $part -silent
        flatten $probe
        lappend probes $probe
    }
    lassign [dict get $offsets $name] dx dy sx sy
    set xs [list [expr {($x0 - $dx) * $sx}] [expr {($x1 - $dx) * $sx}]]
    set ys [list [expr {($y0 - $dy) * $sy}] [expr {($y1 - $dy) * $sy}]]
    load $probe -silent
    units microns
    box values [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    select clear
    select area
    set types [lindex [what -list] 0]
    select clear
    load $here -silent
    units microns
    return [lsearch -all -inline -regexp $types [dict get $level_types $layer]]
}

proc nipra::keep_clear {name layer x0 y0 x1 y1 space why} {
    # Refuse a box of the parent that comes within space of a placed part's
    # own metal on one level
    set found [nipra::part_types $name $layer [expr {$x0 - $space + 0.001}] [expr {$y0 - $space + 0.001}] \
        [expr {$x1 + $space - 0.001}] [expr {$y1 + $space - 0.001}]]
    if {[llength $found] > 0} {
        error [format "keep_clear: %s at %.3f %.3f %.3f %.3f comes within %.2f um of %s of %s (%s)" \
            $why $x0 $y0 $x1 $y1 $space $layer $name [join [lsort -unique $found] {, }]]
    }
}

proc nipra::span {name layer x y axis {reach 200.0}} {
    # Return the ends, lower and upper, of a placed part's metal on one level
    # along a line through x, y in the parent (axis x or y)
    return [list [nipra::end_of $name $layer $x $y $axis -1 $reach] [nipra::end_of $name $layer $x $y $axis 1 $reach]]
}

proc nipra::end_of {name layer x y axis sign {reach 200.0}} {
    # Return where a placed part's metal on one level ends, going from x, y
    # in the parent along the axis (x or y) down (sign -1) or up (sign 1).
    # The line is sampled every 0.2 um, less than the least spacing of
    # metal4 and above (0.21 um), so no gap between two pieces is stepped
    # over, and the end is then narrowed down to the grid.
    if {[llength [nipra::part_types $name $layer $x $y [expr {$x + 0.005}] [expr {$y + 0.005}]]] == 0} {
        error [format "end_of: %s has no %s at %.3f %.3f" $name $layer $x $y]
    }
    set inside 0.0
    set step 0.2
    set outside ""
    for {set d $step} {$d <= $reach} {set d [expr {$d + $step}]} {
        if {![nipra::covered $name $layer $x $y $axis [expr {$sign * $d}]]} {
            set outside $d
            break
        }
        set inside $d
    }
    if {$outside eq ""} {
        error "end_of: $layer of $name runs on for more than $reach um from $x $y"
    }
    while {$outside - $inside > 0.0051} {
        set middle [expr {round(($inside + $outside) / 2.0 / 0.005) * 0.005}]
        if {$middle <= $inside || $middle >= $outside} {
            break
        }
        if {[nipra::covered $name $layer $x $y $axis [expr {$sign * $middle}]]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return [nipra::snap [expr {($axis eq "x" ? $x : $y) + $sign * $outside}]]
}

proc nipra::covers {name layer x0 y0 x1 y1} {
    # Tell whether a placed part's metal on one level covers a box of the
    # parent, sampled every 0.2 um or less and at its edges, on the grid
    # (Magic reads a box narrower than the grid as empty)
    set nx [expr {max(1, int(ceil(($x1 - $x0) / 0.2)))}]
    set ny [expr {max(1, int(ceil(($y1 - $y0) / 0.2)))}]
    for {set i 0} {$i <= $nx} {incr i} {
        set x [nipra::snap [expr {min($x0 + $i * ($x1 - $x0) / $nx, $x1 - 0.005)}]]
        for {set j 0} {$j <= $ny} {incr j} {
            set y [nipra::snap [expr {min($y0 + $j * ($y1 - $y0) / $ny, $y1 - 0.005)}]]
            if {[llength [nipra::part_types $name $layer [expr {$x + 0.001}] [expr {$y + 0.001}] \
                    [expr {$x + 0.004}] [expr {$y + 0.004}]]] == 0} {
                return 0
            }
        }
    }
    return 1
}

proc nipra::covered {name layer x y axis d} {
    # Tell whether a placed part has metal on one level in the grid square
    # that starts d along the axis from x, y, on the far side of the point
    if {$axis eq "x"} {
        set a [expr {$d >= 0 ? $x + $d - 0.005 : $x + $d}]
        return [expr {[llength [nipra::part_types $name $layer [expr {$a + 0.001}] [expr {$y + 0.001}] \
            [expr {$a + 0.004}] [expr {$y + 0.004}]]] > 0}]
    }
    set b [expr {$d >= 0 ? $y + $d - 0.005 : $y + $d}]
    return [expr {[llength [nipra::part_types $name $layer [expr {$x + 0.001}] [expr {$b + 0.001}] \
        [expr {$x + 0.004}] [expr {$b + 0.004}]]] > 0}]
}

proc nipra::via5_um {net x y} {
    # Paint a TopVia1 from metal5 to TopMetal1. Magic's via5 box holds the
    # 0.42 um cut with its 0.10 um of metal5 (TV1.a, TV1.c); the TopMetal1
    # around it is the caller's.
    nipra::wire $net m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    nipra::paint_um [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] via5
}

proc nipra::lift {net name port {reach 5.0}} {
    # Take a placed part's port from its stack on metal4 up to TopMetal1, on
    # the port's own spot or on a metal4 stub along the port's row to the
    # nearest spot where the part has no metal5 within 0.52 um of the
    # TopVia1 and no metal4 within 0.30 um of the stub. Return the lift
    # point.
    lassign [nipra::spot $name $port] x0 y
    set found ""
    for {set i 0} {$i <= round($reach / 0.05)} {incr i} {
        foreach sign {1 -1} {
            set x [nipra::snap [expr {$x0 + $sign * $i * 0.05}]]
            if {[llength [nipra::part_types $name m5 [expr {$x - 0.52}] [expr {$y - 0.52}] \
                    [expr {$x + 0.52}] [expr {$y + 0.52}]]] > 0} {
                continue
            }
            if {[llength [nipra::part_types $name m6 [expr {$x - 2.45}] [expr {$y - 2.45}] \
                    [expr {$x + 2.45}] [expr {$y + 2.45}]]] > 0} {
                continue
            }
            if {$i > 0} {
                set from [expr {$sign > 0 ? $x0 + 0.45 : $x - 0.45}]
                set to [expr {$sign > 0 ? $x + 0.45 : $x0 - 0.45}]
                if {$to > $from && [llength [nipra::part_types $name m4 $from [expr {$y - 0.45}] \
                        $to [expr {$y + 0.45}]]] > 0} {
                    continue
                }
            }
            set found $x
            break
        }
        if {$found ne ""} {
            break
        }
    }
    if {$found eq ""} {
        error "lift: no spot within $reach um of port $port of $name is clear for a TopVia1"
    }
    nipra::pin $net $name $port
    if {abs($found - $x0) > 0.001} {
        nipra::wire $net m4 [expr {min($x0, $found) - 0.15}] [expr {$y - 0.15}] \
            [expr {max($x0, $found) + 0.15}] [expr {$y + 0.15}]
        nipra::via_um via4 $found $y
    } else {
        nipra::via_um via4 $found $y
    }
    nipra::via5_um $net $found $y
    return [list $found $y]
}
