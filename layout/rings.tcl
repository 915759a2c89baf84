# Guard ring size cells

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require nipra

set out $env(NIPRA_GDS)
file mkdir $out

source [file join [file dirname [info script]] ring_cell.tcl]

# Draw each size and write its GDS
foreach kind {nmos pmos} prefix {substrate_ring nwell_ring} {
    foreach {size box_w box_h width space} {
        small 1.18 1.00 0.50 1.00
        medium 1.18 1.00 1.00 1.00
        large 6.00 6.00 0.50 1.00
    } {
        set cell ${prefix}_$size
        puts "layout: drawing $cell"
        set outer [ring_cell $cell $kind $box_w $box_h $width $space]
        puts "layout: $cell ring [join $outer { }]"
        load $cell
        gds write [file join $out $cell.gds]
    }
}
quit -noprompt
