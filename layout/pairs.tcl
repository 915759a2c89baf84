# Differential pair size cells

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out

# Draw each size and write its GDS
foreach {cell kind width length pattern} {
    diff_pair_small pmos 5.0 1.0 {ABBA}
    diff_pair_medium pmos 10.0 0.5 {ABBA BAAB}
    diff_pair_large pmos 10.0 0.5 {ABBAABBA BAABBAAB}
    diff_pair_nmos nmos 5.0 1.0 {ABBA BAAB}
} {
    puts "layout: drawing $cell"
    nipra::diff_pair $cell kind $kind w $width l $length pattern $pattern
    load $cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
