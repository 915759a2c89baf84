# N-well guard ring

namespace eval nipra {}

# Defaults from the kit's rules for the 3.3 V devices:
#   width 0.50  a 0.16 um contact row (Cnt.a) inside 0.07 um of diffusion (Cnt.c),
#               at least 0.32 for the thick oxide over it (TGO.f)
#   space 1.00  from the enclosed diffusion to the ring, above Act.b (0.21 um),
#               and the same as the substrate ring so the two nest on one pitch
#   well  0.62  n-well beyond the ring's outer edge (NW.e1); the enclosed HV
#               p-diffusion then lies 0.62 um or more inside the well (NW.c1)
proc nipra::nwell_ring {xlo ylo xhi yhi args} {
    set opts [nipra::options nwell_ring {width 0.50 space 1.00 well 0.62} $args]
    dict with opts {}
    nipra::ring_check nwell_ring $xlo $ylo $xhi $yhi $width $space
    if {![string is double -strict $well] || $well < 0.62} {
        error "nwell_ring: well must be a number of at least 0.62 um (NW.e1), got '$well'"
    }

    set outer [nipra::ring_box $xlo $ylo $xhi $yhi $width $space]
    nipra::ring_room_check nwell_ring $outer $width $space
    lassign $outer x0 y0 x1 y1
    nipra::paint_um [expr {$x0 - $well}] [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y1 + $well}] nwell
    nipra::ring_paint {*}$outer $width hvnsd hvnsc
    return $outer
}
