# Small layouts for the structure check tests

lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out
set masters [dict create]

# Place one kit device of w 1 um and l 1 um centred on x y, with gate contacts above and below and nothing on metal2
proc place {kind x y} {
    global masters
    if {![dict exists $masters $kind]} {
        set device [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
            [dict create w 1.0 l 1.0 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0]]
        dict set masters $kind [magic::gencell_makecell sg13g2::sg13_hv_$kind {*}$device]
    }
    box values $x $y $x $y
    getcell [dict get $masters $kind] child 0 0 parent $x $y
    select clear
}

# Label a device's upper gate contact
proc gate {name x y} {
    set y [expr {$y + 0.72}]
    nipra::paint_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] m1
    box values $x $y $x $y
    label $name c m1
}

# Label a device's drain
proc drain {name x y} {
    set x [expr {$x - 0.69}]
    nipra::paint_um [expr {$x - 0.05}] [expr {$y - 0.1}] [expr {$x + 0.05}] [expr {$y + 0.1}] m1
    box values $x $y $x $y
    label $name c m1
}

# Drop a via on a device's gate contact above or below
proc gate_via {x y side} {
    set y [expr {$side eq "top" ? $y + 0.72 : $y - 0.72}]
    nipra::paint_um [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] via1
}

# Draw a ring of the given kind around the devices' box
proc ring {kind xlo ylo xhi yhi} {
    set box [list [expr {$xlo - 0.84}] [expr {$ylo - 0.9}] [expr {$xhi + 0.84}] [expr {$yhi + 0.9}]]
    if {$kind eq "substrate"} {
        return [nipra::substrate_ring {*}$box]
    }
    return [nipra::nwell_ring {*}$box]
}

# Cut the ring's left side one grid step high, in diffusion only
proc cut {outer layers} {
    lassign $outer x0 y0
    box values $x0 [expr {$y0 + 1.0}] [expr {$x0 + 0.5}] [expr {$y0 + 1.005}]
    foreach layer $layers {
        erase $layer
    }
}

# Draw a row of devices 2.5 um apart from a pattern of A and B, with gates and
# drains on metal2 rails across the row (A's gate above and drain just above the
# centre line, B's below). With shared set, every gate joins A's gate rail.
proc matched {pattern shared} {
    set y 5
    set x 5
    foreach letter [split $pattern ""] {
        place nmos $x $y
        gate_via $x $y [expr {$letter eq "A" || $shared ? "top" : "bottom"}]
        set offset [expr {$letter eq "A" ? 0.2 : -0.2}]
        nipra::via_um via1 [expr {$x - 0.69}] [expr {$y + $offset}]
        set x [expr {$x + 2.5}]
    }
    set last [expr {$x - 2.5}]
    foreach {low high} {0.57 0.87 0.05 0.35 -0.35 -0.05 -0.87 -0.57} {
        nipra::paint_um 4.0 [expr {$y + $low}] 15.0 [expr {$y + $high}] m2
    }
    ring substrate 5 $y $last $y
}

# Make a port of a matched row's rail at its left end, as the library's cells label their ports
proc rail {name index offset} {
    nipra::port_um $name $index 4.1 [expr {5 + $offset}] m2
}

# Stack vias from metal2 up to metal4 or metal5 at a point, and label the top beside the via
proc stack {name x y top} {
    set layers {m2 via2 m3 via3 m4 via4 m5}
    set end [expr {$top eq "m5" ? 6 : 4}]
    foreach layer [lrange $layers 0 $end] {
        set half [expr {[string match via* $layer] ? 0.1 : 0.15}]
        nipra::paint_um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $layer
    }
    if {$name ne ""} {
        box values [expr {$x + 0.125}] $y [expr {$x + 0.125}] $y
        label $name c $top
    }
}

proc finish {cell} {
    global out
    puts "drawn: $cell"
    save $cell
    gds write [file join $out $cell.gds]
}

# Single devices in closed, open and wrong rings
foreach {cell kind ringkind opening} {
    closed_nmos nmos substrate {}
    closed_pmos pmos nwell {}
    open_nmos nmos substrate {hvpsd hvpsc}
    open_pmos pmos nwell {hvnsd hvnsc}
    pmos_in_substrate pmos substrate {}
    nmos_in_nwell nmos nwell {}
} {
    nipra::fresh $cell
    place $kind 5 5
    set outer [ring $ringkind 5 5 5 5]
    if {$opening ne ""} {
        cut $outer $opening
    }
    finish $cell
}

# Two devices, the second outside the ring
nipra::fresh one_outside
place nmos 5 5
ring substrate 5 5 5 5
place nmos 12 5
finish one_outside

# Ring without devices
nipra::fresh no_devices
ring substrate 5 5 5 5
finish no_devices

# Pair of one finger each, 3 um apart
nipra::fresh pair_apart
place nmos 5 5
place nmos 8 5
gate GA 5 5
gate GB 8 5
drain DA 5 5
drain DB 8 5
ring substrate 5 5 8 5
finish pair_apart

# Pair in ABBA, gates of A joined in metal2 above and of B below
nipra::fresh pair_abba
foreach {x side} {5 top 7.5 bottom 10 bottom 12.5 top} {
    place nmos $x 5
    gate_via $x 5 $side
}
nipra::paint_um 4.85 5.57 12.65 5.87 m2
nipra::paint_um 7.35 4.13 10.15 4.43 m2
gate GA 5 5
gate GB 7.5 5
ring substrate 5 5 12.5 5
finish pair_abba

# Two pairs in two rows, 3 um and 4 um apart, in both orders
foreach {cell near far} {two_pairs_first 3 4 two_pairs_second 4 3} {
    nipra::fresh $cell
    foreach {a b y distance} [list PA PB 5 $near QA QB 9 $far] {
        set x [expr {5 + $distance}]
        place nmos 5 $y
        place nmos $x $y
        gate $a 5 $y
        gate $b $x $y
        drain D$a 5 $y
        drain D$b $x $y
    }
    ring substrate 5 5 9 9
    finish $cell
}

# Draw mirror-like rows with one gate, drains in ABBA and AABB
foreach {cell pattern} {mirror_abba ABBA mirror_aabb AABB} {
    nipra::fresh $cell
    matched $pattern 1
    rail G 1 0.72
    rail DA 2 0.2
    rail DB 3 -0.2
    finish $cell
}

# Draw pairs as cores for a block
foreach pattern {ABBA AABB BBAA} {
    set core core_[string tolower $pattern]
    nipra::fresh $core
    matched $pattern 0
    rail GA 1 0.72
    rail DA 2 0.2
    rail DB 3 -0.2
    rail GB 4 -0.72
    finish $core
}

# Place a core in a block that names its nets on metal4 and metal5 at the top
foreach {cell core} {hier_abba core_abba hier_aabb core_aabb} {
    nipra::fresh $cell
    box values 0 0 0 0
    getcell $core child 0 0 parent 0 0
    select clear
    stack IN 14.6 5.72 m5
    stack fold_in 13.8 5.2 m4
    stack fold_fb 14.6 4.8 m4
    stack OUT 13.8 4.28 m5
    finish $cell
}

# Join AABB and BBAA on one pair of top nets, and again with fold_in left
# open between the two parts but labelled on both
foreach {cell joined} {hier_cancel 1 hier_split 0} {
    nipra::fresh $cell
    foreach {core x} {core_aabb 0 core_bbaa 12} {
        box values 0 0 0 0
        getcell $core child 0 0 parent $x 0
        select clear
        stack [expr {$x == 0 || !$joined ? "fold_in" : ""}] [expr {$x + 13.8}] 5.2 m4
        stack [expr {$x == 0 ? "fold_fb" : ""}] [expr {$x + 14.6}] 4.8 m5
    }
    if {$joined} {
        nipra::paint_um 13.65 5.05 25.95 5.35 m4
    }
    nipra::paint_um 14.45 4.65 26.75 4.95 m5
    finish $cell
}
quit -noprompt
