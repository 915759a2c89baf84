# Cascode mirror size cells

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out

# Draw each size and write its GDS
foreach {cell kind width length width_c length_c pattern} {
    cascode_mirror_small nmos 2.0 10.0 2.0 1.0 {ARRB BRRA}
    cascode_mirror_medium pmos 3.0 20.0 2.5 1.0 {RAAR ARRA}
    cascode_mirror_large nmos 3.0 20.0 1.0 1.0 {ABABABA BABRBAB ABABABA}
} {
    puts "layout: drawing $cell"
    nipra::cascode_mirror $cell kind $kind w $width l $length wc $width_c lc $length_c pattern $pattern
    load $cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
