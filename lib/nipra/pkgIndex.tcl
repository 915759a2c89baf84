package ifneeded nipra 0.1 [list apply {{dir} {
    source [file join $dir util.tcl]
    source [file join $dir substrate_ring.tcl]
    source [file join $dir nwell_ring.tcl]
    source [file join $dir triode_string.tcl]
    source [file join $dir mim_array.tcl]
    source [file join $dir diff_pair.tcl]
    source [file join $dir cascode_mirror.tcl]
    package provide nipra 0.1
}} $dir]
