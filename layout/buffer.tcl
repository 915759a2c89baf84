# Section 4 buffer

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out

# Draw the parts
puts "layout: drawing the buffer's parts"
nipra::diff_pair buffer_pair kind pmos w 10.0 l 0.5 pattern {ABBA BAAB}
nipra::cascode_mirror buffer_sinks kind nmos w 1.5 l 10.0 wc 1.0 lc 1.0 \
    pattern {ABABABA BABRBAB ABABABA}
nipra::cascode_mirror buffer_loads kind pmos w 3.0 l 20.0 wc 2.5 lc 1.0 pattern {RAAR ARRA}
nipra::cascode_mirror buffer_bias kind pmos w 1.0 l 20.0 wc 0 pattern {TTTTTT TNRXCT TTTTTT}
nipra::cascode_mirror buffer_follower_sink kind nmos w 1.5 l 10.0 wc 0 pattern {FFFFF FFEFF}
nipra::cascode_mirror buffer_cas_p kind pmos w 1.0 l 16.0 wc 0 pattern {R}
nipra::triode_string buffer_follower w 20.0 l 1.0 units 1
nipra::triode_string buffer_comp w 6.0 l 3.0 units 1
nipra::triode_string buffer_cas_n_top w 2.5 l 1.0 units 1
nipra::triode_string buffer_cas_n_bottom w 4.0 l 2.0 units 1

# Find where each part's ports start their via stacks
set parts {buffer_pair buffer_sinks buffer_loads buffer_bias buffer_follower_sink buffer_cas_p
    buffer_follower buffer_comp buffer_cas_n_top buffer_cas_n_bottom}
nipra::parts_clear
foreach part $parts {
    nipra::part_read $part
}

nipra::fresh buffer
nipra::wires_clear

puts "layout: placing and routing buffer"

set rail 2.00
set pitch 0.70
set apart 2.00

# Put the sinks at the bottom, mirrored so that their high_z pad lies right
# of the middle, and the pair above them, also mirrored, centred between the
# two middle-node risers so that fold_in and fold_fb run alike
nipra::place buffer_sinks 0 0 h
set sinks_top [nipra::top buffer_sinks]
set row [expr {$sinks_top + $apart}]
set middle [expr {([lindex [nipra::spot buffer_sinks MA] 0] + [lindex [nipra::spot buffer_sinks MB] 0]) / 2.0}]
set x [expr {$middle - ([lindex [nipra::local buffer_pair DA h] 0] + [lindex [nipra::local buffer_pair DB h] 0]) / 2.0}]
nipra::place buffer_pair $x $row h
lassign [nipra::extent buffer_pair] pair_left - pair_right
if {[lindex [nipra::spot buffer_pair DA] 0] < [lindex [nipra::spot buffer_pair DB] 0]} {
    error "buffer: the pair's DA lies left of its DB, so the folding nodes would cross"
}

# Put the follower between the pair and the high_z riser of the sinks, and
# the compensation device right of that riser. The follower's well-less ring
# may sit 1 um from the pair's well.
set high_z_x [lindex [nipra::spot buffer_sinks DB] 0]
nipra::place buffer_follower [expr {$pair_right + 1.0}] $row
if {[nipra::right buffer_follower] > $high_z_x - 0.30} {
    error "buffer: the follower runs into the high_z riser"
}
nipra::place buffer_comp [expr {$high_z_x + 1.0}] $row
foreach part {buffer_follower buffer_comp} {
    foreach port {A B VC VSS} {
        if {abs([lindex [nipra::spot $part $port] 0] - $high_z_x) < $pitch} {
            error "buffer: port $port of $part lies on the high_z riser"
        }
    }
}

# Put the follower sink right of them, mirrored so that its OUT riser faces
# the follower, and the cas_p diode above it, mirrored so that its
# reference faces the follower sink's cas_p riser
nipra::place buffer_follower_sink [expr {[nipra::right buffer_comp] + $apart}] $row h
set x [expr {[nipra::right buffer_follower_sink] - [nipra::width buffer_cas_p]}]
nipra::place buffer_cas_p $x [expr {[nipra::top buffer_follower_sink] + $apart}] h

# Put the cas_n diodes at the left end, clear of the pair
nipra::place buffer_cas_n_bottom 0 $row
nipra::place buffer_cas_n_top [expr {[nipra::right buffer_cas_n_bottom] + $apart}] $row
if {[nipra::right buffer_cas_n_top] > $pair_left - $apart} {
    error "buffer: the cas_n diodes run into the pair"
}

# Put the loads above with their high_z pad over that of the sinks, and the
# bias mirror on top
set row_top $row
foreach part {buffer_pair buffer_follower_sink buffer_cas_p buffer_follower buffer_comp
        buffer_cas_n_top buffer_cas_n_bottom} {
    set row_top [expr {max($row_top, [nipra::top $part])}]
}
set x [expr {$high_z_x - [lindex [nipra::local buffer_loads DA] 0]}]
if {$x < 0} {
    error "buffer: the loads stand left of the sinks"
}
nipra::place buffer_loads $x [expr {$row_top + $apart}]
nipra::place buffer_bias 0 [expr {[nipra::top buffer_loads] + $apart}]

# Set the tracks over the sinks, between their low ports and their pads:
# bias_n, the folding nodes, the VSS trunk and cas_n
set pads [nipra::lowest buffer_sinks [expr {$sinks_top / 2.0}]]
set y [expr {[nipra::highest buffer_sinks [expr {$sinks_top / 2.0}]] + $pitch}]
set tracks [dict create]
foreach {net step} {bias_n 0 fold 4.0 VSS 3.0 cas_n 3.0} {
    set y [expr {$y + $step}]
    dict set tracks $net $y
}
if {[dict get $tracks cas_n] > $pads - $pitch} {
    error "buffer: the tracks over the sinks run into their pads at $pads"
}

# Set the tracks over the loads: mirror at the reference, the VDD trunk
# above the low ports. OUT and FB share a track below the loads at the
# pair's GB pad.
set loads_low [lindex [nipra::extent buffer_loads] 1]
dict set tracks mirror [lindex [nipra::spot buffer_loads REF] 1]
# Keep OUT above the follower's and the compensation device's ports that it
# passes, which a shorter pair would otherwise bring it down onto.
set out_y [lindex [nipra::spot buffer_pair GB] 1]
foreach part {buffer_follower buffer_comp} {
    set out_y [expr {max($out_y, [nipra::highest $part] + $pitch)}]
}
dict set tracks OUT $out_y
if {[dict get $tracks OUT] > $loads_low - $pitch} {
    error "buffer: the OUT track runs into the loads"
}
set vdd_loads [expr {[nipra::highest buffer_loads [nipra::lowest buffer_loads [expr {$loads_low + 12.0}]]] + $pitch + $rail / 2.0}]

# Run tail between the loads and the bias mirror, and the VDD trunk over the
# bias mirror
dict set tracks tail [expr {([nipra::top buffer_loads] + [lindex [nipra::extent buffer_bias] 1]) / 2.0}]
set vdd_bias [expr {[nipra::highest buffer_bias] + $pitch + $rail / 2.0}]
if {$vdd_bias + $rail / 2.0 > [nipra::top buffer_bias]} {
    error "buffer: the VDD trunk runs off the bias mirror"
}

# Run the VDD spine just left of the parts
set vdd_x [expr {-0.30 - $rail / 2.0}]

# Join each folding node on one track, either side of the pair
set y [dict get $tracks fold]
nipra::tag fold_in {*}[nipra::trunk fold_in $y 0.30 [list [nipra::pin fold_in buffer_pair DA] [nipra::pin fold_in buffer_sinks MA]]] m4
nipra::tag fold_fb {*}[nipra::trunk fold_fb $y 0.30 [list [nipra::pin fold_fb buffer_pair DB] [nipra::pin fold_fb buffer_sinks MB]]] m4

# Run high_z on a short spine from the sinks' pad to the loads' pad
nipra::tag high_z {*}[nipra::spine high_z $high_z_x 0.30 [list [nipra::pin high_z buffer_sinks DB] [nipra::pin high_z buffer_loads DA] \
    [nipra::pin high_z buffer_follower VC] [nipra::pin high_z buffer_comp VC]]] m5

# Join the load gates at the loads' reference, and the output below the
# loads
nipra::tag mirror {*}[nipra::trunk mirror [dict get $tracks mirror] 0.30 \
    [list [nipra::pin mirror buffer_sinks DA] [nipra::pin mirror buffer_loads REF]]] m4
set out_point [nipra::trunk OUT [dict get $tracks OUT] 0.30 [list [nipra::pin OUT buffer_follower B] \
    [nipra::pin OUT buffer_follower_sink DF]]]

# Run the feedback gate on its own piece of the OUT track, ended 1 um short
# of OUT. The section closes the gap, and the buffer's testbench breaks the
# loop there.
set fb_end [expr {[lindex [nipra::spot buffer_follower B] 0] - 0.15 - 1.0 - 0.15}]
set fb_point [nipra::trunk FB [dict get $tracks OUT] 0.30 [list [nipra::pin FB buffer_pair GB] [list $fb_end [dict get $tracks OUT]]]]

# Join the n cascode bias and its lower node
nipra::tag cas_n {*}[nipra::trunk cas_n [dict get $tracks cas_n] 0.30 [list [nipra::pin cas_n buffer_sinks CG] \
    [nipra::pin cas_n buffer_bias DC] [nipra::pin cas_n buffer_cas_n_top A] [nipra::pin cas_n buffer_cas_n_top VC]]] m4
set points [list [nipra::pin cas_n_low buffer_cas_n_top B] [nipra::pin cas_n_low buffer_cas_n_bottom A] \
    [nipra::pin cas_n_low buffer_cas_n_bottom VC]]
set y [expr {max([nipra::top buffer_cas_n_top], [nipra::top buffer_cas_n_bottom]) + $pitch}]
nipra::tag cas_n_low {*}[nipra::trunk cas_n_low $y 0.30 $points] m4

# Join bias_n right of the sinks, away from OUT and tail
nipra::tag bias_n {*}[nipra::trunk bias_n [dict get $tracks bias_n] 0.30 [list [nipra::pin bias_n buffer_sinks REF] \
    [nipra::pin bias_n buffer_follower_sink G] [nipra::pin bias_n buffer_bias DN]]] m4

# Join cas_p on a spine at the follower sink's riser. The loads' pad is
# taken right over the top of the loads, away from the high_z spine.
lassign [nipra::pin cas_p buffer_follower_sink DE] x_cas_p y
lassign [nipra::pin cas_p buffer_loads CG] x_pad y_pad
nipra::wire cas_p m4 [expr {$x_pad - 0.15}] [expr {$y_pad - 0.15}] [expr {$x_cas_p + 0.15}] [expr {$y_pad + 0.15}]
nipra::tag cas_p {*}[nipra::spine cas_p $x_cas_p 0.30 [list [list $x_cas_p $y] [list $x_cas_p $y_pad] \
    [nipra::pin cas_p buffer_cas_p REF]]] m5

# Join the tail between the loads and the bias mirror
nipra::tag tail {*}[nipra::trunk tail [dict get $tracks tail] 0.30 [list [nipra::pin tail buffer_pair S] \
    [nipra::pin tail buffer_pair NW] [nipra::pin tail buffer_bias DT]]] m4

# Label the mirrors' inner nodes at their stacks
nipra::tag bias_n_low {*}[nipra::pin bias_n_low buffer_sinks MR] m4
nipra::tag load_in {*}[nipra::pin load_in buffer_loads MR] m4
nipra::tag load_fb {*}[nipra::pin load_fb buffer_loads MA] m4

# Join VSS on one trunk over the sinks
set points {}
foreach {part port} {buffer_sinks S buffer_sinks VSS buffer_follower_sink S buffer_follower_sink VSS
        buffer_comp A buffer_comp B buffer_comp VSS buffer_follower VSS
        buffer_cas_n_top VSS buffer_cas_n_bottom B buffer_cas_n_bottom VSS} {
    lappend points [nipra::pin VSS $part $port]
}
set vss_point [nipra::trunk VSS [dict get $tracks VSS] $rail $points]

# Join VDD on trunks over the bias mirror and the loads, tied by a spine
# left of the parts. The loads' trunk runs on right to the cas_p diode.
set points [list [nipra::pin VDD buffer_bias S] [nipra::pin VDD buffer_bias NW] [list $vdd_x $vdd_bias]]
set vdd_point [nipra::trunk VDD $vdd_bias $rail $points]
set points [list [nipra::pin VDD buffer_loads S] [nipra::pin VDD buffer_loads NW] [nipra::pin VDD buffer_follower A] \
    [nipra::pin VDD buffer_cas_p S] [nipra::pin VDD buffer_cas_p NW] [list $vdd_x $vdd_loads]]
nipra::trunk VDD $vdd_loads $rail $points
nipra::spine VDD $vdd_x $rail [list [list $vdd_x $vdd_bias] [list $vdd_x $vdd_loads]]
nipra::joint $vdd_x $vdd_bias
nipra::joint $vdd_x $vdd_loads

# Bring the bias input up to the top edge
lassign [nipra::pin IBIAS buffer_bias REF] x y
set ibias_top [expr {[nipra::top buffer_bias] - 0.30}]
nipra::wire IBIAS m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $ibias_top
nipra::via_um via4 $x $y

# Label the ports
set in_point [nipra::pin IN buffer_pair GA]
set index 0
foreach {name point layer} [list IN $in_point m4 OUT $out_point m4 FB $fb_point m4 \
        IBIAS [list $x [expr {$ibias_top - 0.15}]] m5 VDD $vdd_point m4 VSS $vss_point m4] {
    nipra::port_um $name [incr index] {*}$point $layer
}

# Report the floor plan
foreach part $parts {
    lassign [nipra::extent $part] x0 y0 x1 y1
    puts [format "layout: %-22s %8.2f %8.2f %8.2f %8.2f" $part $x0 $y0 [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "layout: buffer spans %.2f by %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]

save buffer
gds write [file join $out buffer.gds]
quit -noprompt
