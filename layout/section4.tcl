# Section 4: the large MIM array at the centre, a buffer below it and its
# mirror image above, and the triode strings of each half between them

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out
set started [exec date +%s.%N]

# Read the signed-off buffer and array read-only, so that the section's GDS
# holds them exactly as they were signed off
puts "layout: reading the buffer and the array"
gds readonly true
foreach cell {buffer mim_array_large} {
    gds read [file join $out $cell.gds]
}
gds readonly false

# Draw the strings at the sizing's geometry (prototype/sizing.json, "string")
puts "layout: drawing the section's strings"
nipra::triode_string section4_string w 2.0 l 2.0 units 5

nipra::parts_clear
nipra::part_read buffer 4 {IN OUT FB IBIAS VDD VSS}
nipra::part_read mim_array_large 6 {C1P_T C1P_B C2P_T C2P_B C1N_T C1N_B C2N_T C2N_B VSS}
nipra::part_read section4_string

nipra::fresh section4
nipra::wires_clear
puts "layout: placing and routing section4"

set apart 2.00
set rail 2.00

# Each half's channel between its buffer and the array, from the buffer's
# edge: the TopVia1 drops of Y and OUT, the strings, and the Y trunk
set drop 1.20
set jog 0.70
set clear 1.50

# The P buffer stands at the bottom, mirrored top to bottom so that its
# folding sinks face the array and its IN and OUT lie nearest to it
nipra::place buffer 0 0 v buf_p
set height_b [nipra::height buffer]
set height_s [nipra::height section4_string]
set width_s [nipra::width section4_string]
set height_a [nipra::height mim_array_large]
set width_a [nipra::width mim_array_large]
set channel [expr {$apart + $height_s + $jog + $clear}]
set total [expr {2.0 * ($height_b + $channel) + $height_a}]

# The N buffer at the top is the P buffer's mirror image
nipra::place buffer 0 [expr {$total - $height_b}] "" buf_n

# Take IN and OUT of each buffer up to TopMetal1 where its metal5 leaves
# room, and put the array's centre over IN's lift. The array is
# point-symmetric, so YP and YN then run alike to the C2 pads on either side
# of its centre.
set lifts [dict create]
foreach {half buf} {P buf_p N buf_n} {
    dict set lifts $half Y [nipra::lift Y$half $buf IN]
    dict set lifts $half OUT [nipra::lift OUT$half $buf OUT]
}
set centre_x [lindex [dict get $lifts P Y] 0]
if {abs([lindex [dict get $lifts N Y] 0] - $centre_x) > 0.001} {
    error "section4: IN leaves the two buffers at different x"
}
nipra::place mim_array_large [expr {$centre_x - $width_a / 2.0}] [expr {$height_b + $channel}]
lassign [nipra::extent mim_array_large] array_x0 array_y0 array_x1 array_y1
set centre_y [expr {($array_y0 + $array_y1) / 2.0}]

# Put each half's strings in a row between its buffer and the array: Rb with
# its B end under IN's drop, Ra left of it. The N strings are mirrored top
# to bottom.
set x_rb [expr {$centre_x - [lindex [nipra::local section4_string B] 0]}]
set x_ra [expr {$x_rb - $apart - $width_s}]
nipra::place section4_string $x_ra [expr {$height_b + $apart}] "" ra_p
nipra::place section4_string $x_rb [expr {$height_b + $apart}] "" rb_p
set y_n [expr {$total - $height_b - $apart - $height_s}]
nipra::place section4_string $x_ra $y_n v ra_n
nipra::place section4_string $x_rb $y_n v rb_n

# Run the supplies on metal5 spines left of the buffers and of Ra, which
# longer strings take past the buffers' left edge, VDD inside VSS, and VC on
# a spine right of the array
set vdd_x [expr {min(0.0, $x_ra) - 0.60 - $rail / 2.0}]
set vss_x [expr {$vdd_x - $rail - 0.60}]
set vc_x [expr {$array_x1 + $apart}]

# A point on the level of the channel, d from the buffer's edge towards the
# array, in each half
proc level {half d} {
    global height_b total
    if {$half eq "P"} {
        return [expr {$height_b + $d}]
    }
    return [expr {$total - $height_b - $d}]
}

# Keep a box of the parent clear of every placed part's metal on one level
proc clear_of {names layer x0 y0 x1 y1 space why} {
    foreach name $names {
        nipra::keep_clear $name $layer $x0 $y0 $x1 $y1 $space $why
    }
}

# Drop a TopVia1 from the section's metal5 into one of the array's
# TopMetal1 plates or buses, which must hold it with 0.42 um to spare around
# the cut (TV1.d), and where the array has no metal5 of its own
proc via_into_array {net x y} {
    if {![nipra::covers mim_array_large m6 [expr {$x - 0.65}] [expr {$y - 0.65}] \
            [expr {$x + 0.65}] [expr {$y + 0.65}]]} {
        error [format "section4: the array's TopMetal1 does not hold a TopVia1 of %s at %.3f %.3f" $net $x $y]
    }
    nipra::keep_clear mim_array_large m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] \
        0.30 "the TopVia1 of $net"
    nipra::via5_um $net $x $y
}

# Run a metal5 riser at x from y up or down to one of the array's TopMetal1
# plates or buses at y_array, clear of the array's own metal5
proc rise_into_array {net x y y_array} {
    clear_of mim_array_large m5 [expr {$x - 0.15}] [expr {min($y, $y_array)}] \
        [expr {$x + 0.15}] [expr {max($y, $y_array)}] 0.30 "the metal5 of $net"
    nipra::wire $net m5 [expr {$x - 0.15}] [expr {min($y, $y_array) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y, $y_array) + 0.15}]
    via_into_array $net $x $y_array
}

set strings {ra_p rb_p ra_n rb_n}
set points [dict create VC {} VSS {} VDD {}]
foreach {half buf ra rb sign} {P buf_p ra_p rb_p 1 N buf_n ra_n rb_n -1} {
    set y_drop [level $half $drop]
    set y_jog [level $half [expr {$apart + $height_s + $jog}]]

    # Take IN and OUT up TopMetal1 over the buffer to their drops in the
    # channel, where a TopVia1 takes them down to metal5
    foreach {net port} [list Y$half Y OUT$half OUT] {
        lassign [dict get $lifts $half $port] x y
        set y0 [expr {min($y, $y_drop) - 0.82}]
        set y1 [expr {max($y, $y_drop) + 0.82}]
        clear_of [list $buf mim_array_large {*}$strings] m6 [expr {$x - 0.82}] $y0 [expr {$x + 0.82}] $y1 1.64 \
            "the TopMetal1 of $net"
        nipra::top_wire $net [expr {$x - 0.82}] $y0 [expr {$x + 0.82}] $y1
        nipra::via5_um $net $x $y_drop
    }

    # Y: from the drop to the B end of Rb and on to the Y trunk above the
    # strings, which runs to the C2 top plate's pad on the side of the
    # array's centre
    set x [lindex [dict get $lifts $half Y] 0]
    lassign [nipra::pin Y$half $rb B] x_b y_b
    if {abs($x_b - $x) > 0.001} {
        error "section4: Rb's B end is not under IN's drop"
    }
    nipra::wire Y$half m5 [expr {$x - 0.15}] [expr {min($y_drop, $y_jog) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y_drop, $y_jog) + 0.15}]
    nipra::via_um via4 $x $y_b
    nipra::via_um via4 $x $y_jog
    lassign [nipra::spot mim_array_large C2${half}_T] pad_x pad_y
    lassign [nipra::span mim_array_large m6 $pad_x $pad_y x] pad_lo pad_hi
    set x_pad [expr {($pad_lo + $pad_hi) / 2.0 < $centre_x ? $pad_hi - 0.70 : $pad_lo + 0.70}]
    set y_edge [expr {$half eq "P" ? $array_y0 : $array_y1}]
    nipra::wire Y$half m4 [expr {min($x, $x_pad) - 0.15}] [expr {$y_jog - 0.15}] \
        [expr {max($x, $x_pad) + 0.15}] [expr {$y_jog + 0.15}]
    nipra::via_um via4 $x_pad $y_jog
    rise_into_array Y$half $x_pad $y_jog $pad_y
    nipra::tag Y$half [expr {($x + $x_pad) / 2.0}] $y_jog m4

    # Tie the C2 bottom plate to the ring on the side away from the centre
    lassign [nipra::spot mim_array_large C2${half}_B] plate_x plate_y
    lassign [nipra::span mim_array_large m5 $plate_x $plate_y x] plate_lo plate_hi
    lassign [nipra::span mim_array_large m5 $plate_x $plate_y y] plate_bottom plate_top
    set x_tie [expr {($plate_lo + $plate_hi) / 2.0 < $centre_x ? $plate_lo + 0.25 : $plate_hi - 0.25}]
    lassign [nipra::spot mim_array_large VSS] - ring_y
    if {$half eq "N"} {
        set ring_y [expr {2.0 * $centre_y - $ring_y}]
    }
    set plate_in [expr {$half eq "P" ? $plate_bottom : $plate_top}]
    clear_of mim_array_large m5 [expr {$x_tie - 0.15}] [expr {min($ring_y, $plate_in - $sign * 0.40)}] \
        [expr {$x_tie + 0.15}] [expr {max($ring_y, $plate_in - $sign * 0.40)}] 0.30 "the VSS tie of C2${half}_B"
    foreach layer {m2 m3 m4} {
        clear_of mim_array_large $layer [expr {$x_tie - 0.15}] [expr {$ring_y - 0.25}] \
            [expr {$x_tie + 0.15}] [expr {$ring_y + 0.25}] 0.30 "the ring stack of C2${half}_B"
    }
    nipra::stack_um $x_tie $ring_y 1 5
    nipra::wire VSS m5 [expr {$x_tie - 0.15}] [expr {min($ring_y, $plate_y)}] \
        [expr {$x_tie + 0.15}] [expr {max($ring_y, $plate_y)}]

    # X: Ra's B end and Rb's A end on a trunk, and a riser from Ra's B end to
    # the C1 top plates' bus, moved along the trunk to the bus's end where
    # longer strings take Ra past it
    set x_a [nipra::pin X$half $ra B]
    set x_b [nipra::pin X$half $rb A]
    lassign $x_a x y
    lassign [nipra::spot mim_array_large C1${half}_T] bus_x bus_y
    lassign [nipra::span mim_array_large m6 $bus_x $bus_y x] bus_lo bus_hi
    set x [expr {min(max($x, $bus_lo + 1.0), $bus_hi - 1.0)}]
    set x_point [nipra::trunk X$half $y 0.30 [list $x_a $x_b [list $x $y]]]
    nipra::via_um via4 $x $y
    rise_into_array X$half $x $y $bus_y
    nipra::tag X$half {*}$x_point m4

    # OUT: close the buffer's FB gap, and run from the drop to the C1 bottom
    # plates' bus
    lassign [nipra::spot $buf FB] fb_x fb_y
    lassign [nipra::spot $buf OUT] out_x out_y
    if {abs($fb_y - $out_y) > 0.001} {
        error "section4: FB and OUT of the buffer are not on one track"
    }
    set gap_lo [nipra::end_of $buf m4 $fb_x $fb_y x 1]
    set gap_hi [nipra::end_of $buf m4 $out_x $out_y x -1]
    if {$gap_hi - $gap_lo < 0.5 || $gap_hi - $gap_lo > 2.0} {
        error "section4: the gap between FB and OUT is [expr {$gap_hi - $gap_lo}] um, not about 1 um"
    }
    clear_of $buf m4 [expr {$gap_lo + 0.31}] [expr {$fb_y - 0.15}] [expr {$gap_hi - 0.31}] [expr {$fb_y + 0.15}] \
        0.30 "the closed gap of OUT$half"
    nipra::wire OUT$half m4 [expr {$gap_lo - 0.30}] [expr {$fb_y - 0.15}] [expr {$gap_hi + 0.30}] [expr {$fb_y + 0.15}]
    set out_port [list [expr {($gap_lo + $gap_hi) / 2.0}] $fb_y]
    lassign [dict get $lifts $half OUT] x
    lassign [nipra::spot mim_array_large C1${half}_B] bus_x bus_y
    if {![nipra::covers mim_array_large m5 [expr {$x - 0.30}] [expr {$bus_y - 0.15}] \
            [expr {$x + 0.30}] [expr {$bus_y + 0.15}]]} {
        error "section4: OUT misses the C1${half}_B bus"
    }
    set bus_in [nipra::end_of mim_array_large m5 $x $bus_y y [expr {-$sign}]]
    clear_of mim_array_large m5 [expr {$x - 0.15}] [expr {min($y_edge - $sign, $bus_in - $sign * 0.40)}] \
        [expr {$x + 0.15}] [expr {max($y_edge - $sign, $bus_in - $sign * 0.40)}] 0.30 "the metal5 of OUT$half"
    nipra::wire OUT$half m5 [expr {$x - 0.15}] [expr {min($y_drop, $bus_y) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y_drop, $bus_y) + 0.15}]

    # VC and VSS of the strings on trunks to their spines, the VC trunk on to
    # the right, the VSS trunk to the left
    set points_vc [list [nipra::pin VC $ra VC] [nipra::pin VC $rb VC]]
    set y_vc [lindex $points_vc 0 1]
    lappend points_vc [list $vc_x $y_vc]
    nipra::trunk VC $y_vc 0.30 $points_vc
    dict lappend points VC [list $vc_x $y_vc]
    set points_vss [list [nipra::pin VSS $ra VSS] [nipra::pin VSS $rb VSS]]
    set y_vss [lindex $points_vss 0 1]
    lappend points_vss [list $vss_x $y_vss]
    nipra::trunk VSS $y_vss 0.30 $points_vss
    dict lappend points VSS [list $vss_x $y_vss]

    # The input at Ra's A end, labelled on the landing beside its via
    lassign [nipra::pin IN$half $ra A] x y
    dict set inputs $half [list $x [expr {$y + 0.20}]]

    # The array's ring on the left, at the corner of this half
    lassign [nipra::spot mim_array_large VSS] ring_x ring_y
    if {$half eq "N"} {
        set ring_y [expr {2.0 * $centre_y - $ring_y}]
    }
    foreach layer {m2 m3 m4} {
        clear_of mim_array_large $layer [expr {$ring_x - 0.15}] [expr {$ring_y - 0.25}] \
            [expr {$ring_x + 0.15}] [expr {$ring_y + 0.25}] 0.30 "the ring stack of the array"
    }
    nipra::stack_um $ring_x $ring_y 1 4
    nipra::wire VSS m4 $vss_x [expr {$ring_y - 0.25}] [expr {$ring_x + 0.15}] [expr {$ring_y + 0.25}]
    dict lappend points VSS [list $vss_x $ring_y]

    # The buffer's VSS and VDD trunks, from their left ends
    foreach {net port spine} [list VSS VSS $vss_x VDD VDD $vdd_x] {
        lassign [nipra::spot $buf $port] x y
        set end [nipra::end_of $buf m4 $x $y x -1]
        lassign [nipra::span $buf m4 [expr {$end + 0.10}] $y y] low high
        set half_w [expr {min(0.50, ($high - $low) / 2.0 - 0.05)}]
        set y [expr {($low + $high) / 2.0}]
        clear_of $buf m4 [expr {$spine - 1.00}] [expr {$y - $half_w}] [expr {$end - 0.301}] [expr {$y + $half_w}] \
            0.30 "the $net stub of $buf"
        nipra::wire $net m4 [expr {$spine - 1.00}] [expr {$y - $half_w}] [expr {$end + 0.50}] [expr {$y + $half_w}]
        dict lappend points $net [list $spine $y]
    }

    # Bring the bias input out on its own metal5 end
    lassign [nipra::spot $buf IBIAS] x y
    nipra::wire IBIAS_$half m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    dict set ibias $half [list $x $y]
    dict set outs $half $out_port
}

# Join each supply and VC on its spine
set vdd_point [nipra::spine VDD $vdd_x $rail [dict get $points VDD]]
set vss_point [nipra::spine VSS $vss_x $rail [dict get $points VSS]]
foreach net {VDD VSS} x [list $vdd_x $vss_x] {
    foreach point [dict get $points $net] {
        set y [lindex $point 1]
        nipra::wire $net m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
        nipra::joint $x $y
    }
}
set vc_point [nipra::spine VC $vc_x 0.50 [dict get $points VC]]

# Label the ports in the schematic's order
set index 0
foreach {name point layer} [list INP [dict get $inputs P] m4 INN [dict get $inputs N] m4 \
        OUTP [dict get $outs P] m4 OUTN [dict get $outs N] m4 VC $vc_point m5 \
        IBIAS_P [dict get $ibias P] m5 IBIAS_N [dict get $ibias N] m5 VDD $vdd_point m5 VSS $vss_point m5] {
    nipra::port_um $name [incr index] {*}$point $layer
}

# Report the floor plan and where IN and OUT leave the buffers
dict for {half lift} $lifts {
    dict for {port point} $lift {
        puts [format "layout: %-22s %8.2f %8.2f" "$port$half lift" {*}$point]
    }
}
foreach name {buf_p ra_p rb_p mim_array_large ra_n rb_n buf_n} {
    lassign [nipra::extent $name] x0 y0 x1 y1
    puts [format "layout: %-22s %8.2f %8.2f %8.2f %8.2f" $name $x0 $y0 [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "layout: section4 spans %.2f by %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}]]

save section4
gds write [file join $out section4.gds]
puts [format "layout: section4 drawn in %.1f s" [expr {[exec date +%s.%N] - $started}]]
quit -noprompt
