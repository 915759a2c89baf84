# MIM array size cells

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set unit 25.8
set fraction 24.34
set half_fraction 12.17
set dummy 3.0

set out $env(NIPRA_GDS)
file mkdir $out

# Describe each size
set cells [list \
    mim_array_small [list \
        pattern {AB BA} \
        map [list A [list CA $unit] B [list CB $unit]] \
        tracks {CA VSS CB}] \
    mim_array_medium [list \
        pattern {AAA fcf AAA} \
        map [list A [list C1 $unit] f [list C1 $unit $half_fraction] c [list C2 $unit]] \
        tracks {VSS C1 C2}] \
    mim_array_large [list \
        pattern {BBAA AGbB BaFA AABB} \
        map [list A [list C1P $unit] F [list C1P $unit $fraction] a [list C2P $unit] \
            B [list C1N $unit] G [list C1N $unit $fraction] b [list C2N $unit]] \
        tracks {C2P C1P VSS C1N C2N} \
        sides {C1P bottom C2P bottom C1N top C2N top}]]

# Draw each size and write its GDS
foreach {cell options} $cells {
    puts "layout: drawing $cell"
    nipra::mim_array $cell unit_w $unit unit_l $unit dummy $dummy {*}$options
    load $cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
