# Differential pair size cells

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out

# Draw each size and write its GDS
foreach {cell width length pattern} {
    diff_pair_small 5.0 1.0 {ABBA}
    diff_pair_medium 10.0 0.5 {ABBA BAAB}
    diff_pair_large 10.0 0.5 {ABBAABBA BAABBAAB}
} {
    puts "layout: drawing $cell"
    nipra::diff_pair $cell kind pmos w $width l $length pattern $pattern
    load $cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
