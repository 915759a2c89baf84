# Section 4 buffer

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out

# Draw the parts
puts "layout: drawing the buffer's parts"
nipra::diff_pair buffer_pair kind pmos w 10.0 l 0.5 pattern {ABBA BAAB}
nipra::cascode_mirror buffer_sinks kind nmos w 3.0 l 20.0 wc 1.0 lc 1.0 \
    pattern {ABABABA BABRBAB ABABABA}
nipra::cascode_mirror buffer_loads kind pmos w 3.0 l 20.0 wc 2.5 lc 1.0 pattern {RAAR ARRA}
nipra::cascode_mirror buffer_bias kind pmos w 1.0 l 20.0 wc 0 pattern {TTTTRTTTT TTTNXCTTT}
nipra::cascode_mirror buffer_follower_sink kind nmos w 3.0 l 20.0 wc 0 pattern {FFFFF FFEFF}
nipra::cascode_mirror buffer_cas_p kind pmos w 1.0 l 16.0 wc 0 pattern {R}
nipra::triode_string buffer_follower w 20.0 l 1.0 units 1
nipra::triode_string buffer_comp w 6.0 l 3.0 units 1
nipra::triode_string buffer_cas_n_top w 2.5 l 1.0 units 1
nipra::triode_string buffer_cas_n_bottom w 4.0 l 2.0 units 1

# Find where each part's ports start their via stacks
set parts {buffer_pair buffer_sinks buffer_loads buffer_bias buffer_follower_sink buffer_cas_p
    buffer_follower buffer_comp buffer_cas_n_top buffer_cas_n_bottom}
set stacks [dict create]
set bounds [dict create]
foreach part $parts {
    dict set stacks $part [nipra::stack_starts $part [nipra::port_spots $part] 4]
    load $part -silent
    select top cell
    dict set bounds $part [box values]
    select clear
}

nipra::fresh buffer
set wires {}
set pins [dict create]

# Place a part with the lower left corner of its bounding box at x, y,
# mirrored left to right (h) or top to bottom (v) if asked
proc place {part x y {orient ""}} {
    global bounds offsets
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
    identify ${part}_0
    select clear
    dict set offsets $part [list $dx $dy $sx $sy]
}

# Return a placed part's bounding box in the top cell
proc extent {part} {
    global bounds offsets
    lassign [dict get $bounds $part] x0 y0 x1 y1
    lassign [dict get $offsets $part] dx dy sx sy
    set xs [list [expr {$dx + $sx * $x0}] [expr {$dx + $sx * $x1}]]
    set ys [list [expr {$dy + $sy * $y0}] [expr {$dy + $sy * $y1}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc width {part} {
    lassign [dict get $::bounds $part] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc height {part} {
    lassign [dict get $::bounds $part] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# Paint a wire and refuse one that comes within 0.30 um of another net's
# wire on the same layer
proc wire {net layer x0 y0 x1 y1} {
    global wires
    set x0 [nipra::snap $x0]
    set y0 [nipra::snap $y0]
    set x1 [nipra::snap $x1]
    set y1 [nipra::snap $y1]
    foreach {other other_layer a0 b0 a1 b1} $wires {
        if {$other ne $net && $other_layer eq $layer
                && $x0 < $a1 + 0.30 && $a0 < $x1 + 0.30 && $y0 < $b1 + 0.30 && $b0 < $y1 + 0.30} {
            error "buffer: $layer of $net at $x0 $y0 $x1 $y1 runs into $other at $a0 $b0 $a1 $b1"
        }
    }
    lappend wires $net $layer $x0 $y0 $x1 $y1
    nipra::paint_um $x0 $y0 $x1 $y1 $layer
}

# Stack vias from a part's port up to metal4 and return the point
proc pin {net part port} {
    global stacks offsets
    lassign [dict get $stacks $part $port] x y level
    lassign [dict get $offsets $part] dx dy sx sy
    set x [nipra::snap [expr {$dx + $sx * $x}]]
    set y [nipra::snap [expr {$dy + $sy * $y}]]
    nipra::stack_um $x $y $level 4
    wire $net m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return [list $x $y]
}

# Join points on a metal4 trunk at y, dropping to it from each point on
# metal5
proc trunk {net y width points} {
    set half [expr {$width / 2.0}]
    set xs {}
    foreach point $points {
        lassign $point x yp
        lappend xs $x
        if {abs($yp - $y) > 0.001} {
            wire $net m5 [expr {$x - 0.15}] [expr {min($yp, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($yp, $y) + 0.15}]
            nipra::via_um via4 $x $yp
            nipra::via_um via4 $x $y
        }
    }
    set from [expr {[tcl::mathfunc::min {*}$xs] - max($half, 0.15)}]
    set to [expr {[tcl::mathfunc::max {*}$xs] + max($half, 0.15)}]
    wire $net m4 $from [expr {$y - $half}] $to [expr {$y + $half}]
}

# Join points on a metal5 spine at x, reaching it from each point on metal4
proc spine {net x width points} {
    set half [expr {$width / 2.0}]
    set ys {}
    foreach point $points {
        lassign $point xp y
        lappend ys $y
        if {abs($xp - $x) > 0.001} {
            wire $net m4 [expr {min($xp, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($xp, $x) + 0.15}] [expr {$y + 0.15}]
            nipra::via_um via4 $x $y
        }
    }
    set from [expr {[tcl::mathfunc::min {*}$ys] - max($half, 0.15)}]
    set to [expr {[tcl::mathfunc::max {*}$ys] + max($half, 0.15)}]
    wire $net m5 [expr {$x - $half}] $from [expr {$x + $half}] $to
}
