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
nipra::cascode_mirror buffer_bias kind pmos w 1.0 l 20.0 wc 0 pattern {TTTTTT TNRXCT TTTTTT}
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
    wire $net m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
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
    return [list [expr {($from + $to) / 2.0}] $y]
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
        }
        nipra::via_um via4 $x $y
    }
    set from [expr {[tcl::mathfunc::min {*}$ys] - max($half, 0.15)}]
    set to [expr {[tcl::mathfunc::max {*}$ys] + max($half, 0.15)}]
    wire $net m5 [expr {$x - $half}] $from [expr {$x + $half}] $to
    return [list $x [expr {($from + $to) / 2.0}]]
}

puts "layout: placing and routing buffer"

# Return the top of a placed part, and the lowest y clear of all its ports
proc top {part} {
    return [lindex [extent $part] 3]
}

proc clear_above {part} {
    lassign [dict get $::offsets $part] dx dy
    set high 0
    dict for {port spot} [dict get $::stacks $part] {
        set high [expr {max($high, [lindex $spot 1])}]
    }
    return [expr {$dy + $high + 0.70}]
}

# Stack the rows from the bottom: follower sink, folding sinks, the pair with
# the small parts, loads, bias mirror. The mirrors' ports all lie low in the
# cell, so the trunks run over the rest of each mirror.
set pitch 0.70
set rail 2.00
set span [width buffer_sinks]
set centre [expr {$span / 2.0}]

place buffer_follower_sink 0 0
place buffer_sinks 0 [expr {[top buffer_follower_sink] + 1.0}]

# Centre the pair over the sinks, so that fold_in and fold_fb run alike.
# The follower and the compensation device go to the right end, next to
# high_z, and the cascode bias parts to the left.
set y [expr {[top buffer_sinks] + 2.0}]
place buffer_pair [expr {$centre - [width buffer_pair] / 2.0}] $y
set x [expr {$span - 3.0 - [width buffer_follower]}]
place buffer_follower $x $y
set x [expr {$x - 2.0 - [width buffer_comp]}]
place buffer_comp $x $y
set x 0
place buffer_cas_p $x $y
set x [expr {[lindex [extent buffer_cas_p] 2] + 2.0}]
place buffer_cas_n_bottom $x $y
set x [expr {[lindex [extent buffer_cas_n_bottom] 2] + 2.0}]
place buffer_cas_n_top $x $y
set y 0
foreach part {buffer_pair buffer_comp buffer_follower buffer_cas_p buffer_cas_n_bottom buffer_cas_n_top} {
    set y [expr {max($y, [top $part])}]
}
place buffer_loads [expr {$span - [width buffer_loads]}] [expr {$y + 2.0}] h
place buffer_bias [expr {$centre - [width buffer_bias] / 2.0}] [expr {[top buffer_loads] + 1.5}] h

# Set the tracks: a VSS rail over the follower sink; the signal tracks and a
# VSS trunk over the sinks; a VDD trunk over the loads; the tail and the VDD
# rail over the bias mirror. The tracks over the sinks are spaced out and
# fold_in and fold_fb get the same full-width neighbours, which keeps the
# coupling between the two folding nodes and the output low and alike.
set vss_bottom [expr {[clear_above buffer_follower_sink] + $rail / 2.0}]
set tracks [dict create]
set y [clear_above buffer_sinks]
foreach net {cas_n fold mirror OUT cas_n_low} {
    dict set tracks $net $y
    set y [expr {$y + 2.0 * $pitch}]
}
set vss_middle [expr {[top buffer_sinks] - 0.5 - $rail / 2.0}]
set vdd_middle [expr {[clear_above buffer_loads] + $rail / 2.0}]
dict set tracks tail [clear_above buffer_bias]
set vdd_top [expr {[dict get $tracks tail] + 0.15 + 0.55 + $rail / 2.0}]

# Join a supply rail and a supply spine where they cross with a 3 by 3 via4 array
proc joint {x y} {
    foreach dx {-0.5 0 0.5} {
        foreach dy {-0.5 0 0.5} {
            nipra::via_um via4 [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

proc tag {name x y layer} {
    box values [nipra::snap $x] [nipra::snap $y] [nipra::snap $x] [nipra::snap $y]
    label $name c $layer
}

# Set the spines: mirror gate biases just left of the parts, supplies over
# the mirrors' inner columns
set left_bias_n -1.70
set left_cas_p -1.00
set vss_spines [list 40.0 120.0]
set vdd_spines [list 120.0 170.0]

# Join each folding node on one track, either side of the pair
set y [dict get $tracks fold]
tag fold_in {*}[trunk fold_in $y 0.30 [list [pin fold_in buffer_pair DA] [pin fold_in buffer_sinks MA]]] m4
tag fold_fb {*}[trunk fold_fb $y 0.30 [list [pin fold_fb buffer_pair DB] [pin fold_fb buffer_sinks MB]]] m4

# Join the output
set out_point [trunk OUT [dict get $tracks OUT] 0.30 [list [pin OUT buffer_pair GB] \
    [pin OUT buffer_follower B] [pin OUT buffer_follower_sink DF]]]

# Join the load gates
tag mirror {*}[trunk mirror [dict get $tracks mirror] 0.30 \
    [list [pin mirror buffer_sinks DA] [pin mirror buffer_loads REF]]] m4

# Join the n cascode bias and its lower node
tag cas_n {*}[trunk cas_n [dict get $tracks cas_n] 0.30 [list [pin cas_n buffer_sinks CG] \
    [pin cas_n buffer_bias DC] [pin cas_n buffer_cas_n_top A] [pin cas_n buffer_cas_n_top VC]]] m4
tag cas_n_low {*}[trunk cas_n_low [dict get $tracks cas_n_low] 0.30 [list [pin cas_n_low buffer_cas_n_top B] \
    [pin cas_n_low buffer_cas_n_bottom A] [pin cas_n_low buffer_cas_n_bottom VC]]] m4

# Run high_z on a short spine at the right end
set sinks_db [pin high_z buffer_sinks DB]
tag high_z {*}[spine high_z [lindex $sinks_db 0] 0.30 [list $sinks_db [pin high_z buffer_loads DA] \
    [pin high_z buffer_follower VC] [pin high_z buffer_comp VC]]] m5

# Join the tail
tag tail {*}[trunk tail [dict get $tracks tail] 0.30 [list [pin tail buffer_pair S] \
    [pin tail buffer_pair NW] [pin tail buffer_bias DT]]] m4

# Run bias_n and cas_p on the spines left of the parts
tag bias_n {*}[spine bias_n $left_bias_n 0.30 [list [pin bias_n buffer_sinks REF] \
    [pin bias_n buffer_follower_sink G] [pin bias_n buffer_bias DN]]] m5
tag cas_p {*}[spine cas_p $left_cas_p 0.30 [list [pin cas_p buffer_loads CG] \
    [pin cas_p buffer_follower_sink DE] [pin cas_p buffer_cas_p REF]]] m5

# Label the mirrors' inner nodes at their stacks
tag bias_n_low {*}[pin bias_n_low buffer_sinks MR] m4
tag load_in {*}[pin load_in buffer_loads MR] m4
tag load_fb {*}[pin load_fb buffer_loads MA] m4

# Join VSS on a rail over the follower sink and a trunk over the sinks,
# tied by two spines
set points [list [pin VSS buffer_follower_sink VSS] [pin VSS buffer_follower_sink S] \
    [pin VSS buffer_sinks VSS] [pin VSS buffer_sinks S]]
foreach x $vss_spines {
    lappend points [list $x $vss_bottom]
}
set vss_point [trunk VSS $vss_bottom $rail $points]
set points {}
foreach {part port} {buffer_comp A buffer_comp B buffer_comp VSS buffer_follower VSS
    buffer_cas_n_top VSS buffer_cas_n_bottom B buffer_cas_n_bottom VSS} {
    lappend points [pin VSS $part $port]
}
foreach x $vss_spines {
    lappend points [list $x $vss_middle]
}
trunk VSS $vss_middle $rail $points
foreach x $vss_spines {
    wire VSS m5 [expr {$x - $rail / 2.0}] [expr {$vss_bottom - $rail / 2.0}] [expr {$x + $rail / 2.0}] [expr {$vss_middle + $rail / 2.0}]
    joint $x $vss_bottom
    joint $x $vss_middle
}

# Join VDD on a trunk over the loads and a rail over the bias mirror, tied
# by two spines
set points [list [pin VDD buffer_bias S] [pin VDD buffer_bias NW]]
foreach x $vdd_spines {
    lappend points [list $x $vdd_top]
}
set vdd_point [trunk VDD $vdd_top $rail $points]
set points {}
foreach {part port} {buffer_loads S buffer_loads NW buffer_cas_p S buffer_cas_p NW buffer_follower A} {
    lappend points [pin VDD $part $port]
}
foreach x $vdd_spines {
    lappend points [list $x $vdd_middle]
}
trunk VDD $vdd_middle $rail $points
foreach x $vdd_spines {
    wire VDD m5 [expr {$x - $rail / 2.0}] [expr {$vdd_middle - $rail / 2.0}] [expr {$x + $rail / 2.0}] [expr {$vdd_top + $rail / 2.0}]
    joint $x $vdd_middle
    joint $x $vdd_top
}

# Bring the bias input up to the top edge
lassign [pin IBIAS buffer_bias REF] x y
set ibias_top [expr {[top buffer_bias] - 0.30}]
wire IBIAS m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $ibias_top
nipra::via_um via4 $x $y

# Label the ports
set in_point [pin IN buffer_pair GA]
set index 0
foreach {name point layer} [list IN $in_point m4 OUT $out_point m4 IBIAS [list $x [expr {$ibias_top - 0.15}]] m5 \
        VDD $vdd_point m4 VSS $vss_point m4] {
    nipra::port_um $name [incr index] {*}$point $layer
}

save buffer
gds write [file join $out buffer.gds]
quit -noprompt
