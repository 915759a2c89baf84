# Substrate guard ring

namespace eval nipra {}

# Defaults from the kit's rules for the 3.3 V devices:
#   width 0.50  a 0.16 um contact row (Cnt.a) inside 0.07 um of diffusion (Cnt.c),
#               widened so the metal1 strap stays low in resistance
#   space 1.00  from the enclosed diffusion to the ring, above Act.b (0.21 um) and
#               wide enough that the thick-oxide layer of ring and device merges
#               instead of leaving a gap under TGO.e (0.86 um)
#   oxide thick hvpsd and hvpsc, the taps of the 3.3 V devices; thin gives psd
#               and psc for a ring that encloses no device
proc nipra::substrate_ring {xlo ylo xhi yhi args} {
    set opts [nipra::ring_options substrate_ring {width 0.50 space 1.00 oxide thick} $args]
    dict with opts {}
    nipra::ring_check substrate_ring $xlo $ylo $xhi $yhi $width $space
    switch -- $oxide {
        thick {set layers {hvpsd hvpsc}}
        thin {set layers {psd psc}}
        default {error "substrate_ring: oxide must be thick or thin, got '$oxide'"}
    }

    set outer [nipra::ring_box $xlo $ylo $xhi $yhi $width $space]
    nipra::ring_paint {*}$outer $width {*}$layers
    return $outer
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
