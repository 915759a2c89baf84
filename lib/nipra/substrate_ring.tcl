# Substrate guard ring

namespace eval nipra {}

# Defaults from the kit's rules for the 3.3 V devices:
#   width 0.50  a 0.16 um contact row (Cnt.a) inside 0.07 um of diffusion (Cnt.c),
#               widened so the metal1 strap stays low in resistance; at least
#               0.32 with thick oxide (TGO.f)
#   space 1.00  from the enclosed diffusion to the ring, above Act.b (0.21 um) and
#               wide enough that the thick-oxide layer of ring and device merges
#               instead of leaving a gap under TGO.e (0.86 um)
#   oxide thick hvpsd and hvpsc, the taps of the 3.3 V devices; thin gives psd
#               and psc for a ring that encloses no device
proc nipra::substrate_ring {xlo ylo xhi yhi args} {
    set opts [nipra::options substrate_ring {width 0.50 space 1.00 oxide thick} $args]
    dict with opts {}
    switch -- $oxide {
        thick {set layers {hvpsd hvpsc}}
        thin {set layers {psd psc}}
        default {error "substrate_ring: oxide must be thick or thin, got '$oxide'"}
    }
    nipra::ring_check substrate_ring $xlo $ylo $xhi $yhi $width $space $oxide

    set outer [nipra::ring_box $xlo $ylo $xhi $yhi $width $space]
    nipra::ring_room_check substrate_ring $outer $width $space
    nipra::ring_paint {*}$outer $width {*}$layers
    return $outer
}
