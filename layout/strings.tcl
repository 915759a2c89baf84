# Triode string size cells

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out

# Draw each size and write its GDS
foreach {cell width} {triode_string_small 1.0 triode_string_medium 2.0 triode_string_large 4.0} {
    puts "layout: drawing $cell"
    nipra::triode_string $cell w $width l 2.0 units 5
    load $cell
    gds write [file join $out $cell.gds]
}

# Draw the wide geometry, which keeps the dummies' M1.f spacing in sign-off
puts "layout: drawing triode_string_wide"
nipra::triode_string triode_string_wide w 20.0 l 10.0 units 12
load triode_string_wide
gds write [file join $out triode_string_wide.gds]
quit -noprompt
