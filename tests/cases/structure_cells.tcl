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
    }
    ring substrate 5 5 9 9
    finish $cell
}
quit -noprompt
