# Layout structure check

namespace eval structure {
    variable ring_types {
        substrate {hvpsubdiff hvpsubdiffcont psubdiff psubdiffcont}
        nwell {hvnsubdiff hvnsubdiffcont nsubdiff nsubdiffcont}
    }
    variable ring_names {substrate "a substrate ring" nwell "an n-well ring"}
    variable channel_types {nmos pmos hvnmos hvpmos hvnmosesd hvpmosesd}
    variable script [file normalize [info script]]
}

# Read every tile of a saved cell, by type, in internal units
proc structure::read_mag {path} {
    lassign [tech lambda] lambda_low lambda_high
    set numerator $lambda_high
    set denominator $lambda_low
    set tiles [dict create]
    set type ""
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> scale_high scale_low]} {
            set numerator [expr {$lambda_high * $scale_high}]
            set denominator [expr {$lambda_low * $scale_low}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> type]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            set rect {}
            foreach value [list $x0 $y0 $x1 $y1] {
                if {($value * $numerator) % $denominator != 0} {
                    close $file
                    error "$path: coordinate $value is off the internal grid"
                }
                lappend rect [expr {$value * $numerator / $denominator}]
            }
            dict lappend tiles $type $rect
        }
    }
    close $file
    return $tiles
}

# Merge tiles into as few rectangles as Magic's tile plane gives
proc structure::merge {name rects} {
    cellname create $name
    load $name -silent
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        box values ${x0}i ${y0}i ${x1}i ${y1}i
        paint metal1
    }
    save $name
    set tiles [structure::read_mag $name.mag]
    if {[dict exists $tiles metal1]} {
        return [dict get $tiles metal1]
    }
    return {}
}

# Tell for each point whether it reaches beyond every block. The grid is
# compressed to the block edges, so a gap of one unit stays one cell wide.
# Space is joined across corners too, because Magic joins tiles by edges
# only and a ring whose pieces touch at a corner is open.
proc structure::escapes {blocks points} {
    set xs {}
    set ys {}
    foreach rect $blocks {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    foreach point $points {
        lassign $point x y
        lappend xs $x [expr {$x + 1}]
        lappend ys $y [expr {$y + 1}]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark the cells under each block
    foreach rect $blocks {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -sorted -integer -exact $xs $x0]
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set j0 [lsearch -sorted -integer -exact $ys $y0]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # Flood the space from the outer frame
    set stack [list [list 0 0]]
    set reached(0,0) 1
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] i j
        set stack [lreplace $stack end end]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            if {[info exists reached($ni,$nj)] || [info exists blocked($ni,$nj)]} {
                continue
            }
            set reached($ni,$nj) 1
            lappend stack [list $ni $nj]
        }
    }

    set result {}
    foreach point $points {
        lassign $point x y
        set i [lsearch -sorted -integer -exact $xs $x]
        set j [lsearch -sorted -integer -exact $ys $y]
        lappend result [info exists reached($i,$j)]
    }
    return $result
}

# Group channel tiles of one type into the regions they form
proc structure::regions {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $rects $a] ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $rects $b] bx0 by0 bx1 by1
            set xtouch [expr {($ax1 == $bx0 || $bx1 == $ax0) && $ay0 < $by1 && $by0 < $ay1}]
            set ytouch [expr {($ay1 == $by0 || $by1 == $ay0) && $ax0 < $bx1 && $bx0 < $ax1}]
            if {$xtouch || $ytouch} {
                set ra [structure::root parent $a]
                set rb [structure::root parent $b]
                set parent($ra) $rb
            }
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [structure::root parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

proc structure::root {arrayname index} {
    upvar 1 $arrayname parent
    while {$parent($index) != $index} {
        set index $parent($index)
    }
    return $index
}

# Find the region holding a point and return {area x y} of its centroid
proc structure::channel {regions x y} {
    foreach region $regions {
        foreach rect $region {
            lassign $rect x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                set area 0.0
                set sx 0.0
                set sy 0.0
                foreach tile $region {
                    lassign $tile x0 y0 x1 y1
                    set a [expr {double($x1 - $x0) * ($y1 - $y0)}]
                    set area [expr {$area + $a}]
                    set sx [expr {$sx + $a * ($x0 + $x1) / 2.0}]
                    set sy [expr {$sy + $a * ($y0 + $y1) / 2.0}]
                }
                return [list $area [expr {$sx / $area}] [expr {$sy / $area}]]
            }
        }
    }
    return {}
}

# Read nets, aliases, the number of nodes each name is on, and MOS devices from an .ext file
proc structure::read_ext {path} {
    set scale ""
    set alias [dict create]
    set nodes [dict create]
    set devices {}
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    foreach line $lines {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> scale]} {
            continue
        }
        if {[regexp {^(node|substrate) "([^"]*)"} $line -> kind name]} {
            if {![dict exists $alias $name]} {
                dict set alias $name $name
            }
            dict incr nodes $name
            continue
        }
        if {[regexp {^equiv "([^"]*)" "([^"]*)"} $line -> first second]} {
            foreach name [list $first $second] {
                if {![dict exists $alias $name]} {
                    dict set alias $name $name
                }
            }
            if {$first ne $second} {
                dict incr nodes $second
            }
            set a [structure::canonical $alias $first]
            set b [structure::canonical $alias $second]
            if {$a ne $b} {
                dict set alias $b $a
            }
            continue
        }
        if {![string match "device *" $line]} {
            continue
        }
        set fields [split $line " "]
        lassign $fields - class model x0 y0
        if {![regexp {[np]mos} $model]} {
            continue
        }
        if {$class ni {msubckt subckt}} {
            error "device line of class $class is not read: $line"
        }
        set rest [lrange $fields 7 end]
        while {[llength $rest] > 0 && [string match "*=*" [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }
        if {[llength $rest] < 2 || ![string is integer -strict $x0] || ![string is integer -strict $y0]} {
            error "garbled device line: $line"
        }
        set gate [string trim [lindex $rest 1] "\""]
        set terminals {}
        foreach {name length attributes} [lrange $rest 4 end] {
            if {$attributes eq ""} {
                error "garbled device line: $line"
            }
            lappend terminals [string trim $name "\""]
        }
        if {[llength $terminals] == 0} {
            error "device line without source or drain: $line"
        }
        set kind [expr {[string match "*nmos*" $model] ? "substrate" : "nwell"}]
        lappend devices [list $model $kind $x0 $y0 $gate $terminals]
    }
    if {$scale eq "" || ![string is double -strict $scale]} {
        error "no scale line in $path"
    }
    return [list [expr {$scale / 100.0}] $alias $nodes $devices]
}

proc structure::canonical {alias name} {
    while {[dict get $alias $name] ne $name} {
        set name [dict get $alias $name]
    }
    return $name
}

# Find a name of a net that is on more than one node. The same label on two
# unconnected pieces gives two node lines of one name, which the aliases would
# join, so an open between them would pass unseen.
proc structure::split_name {alias nodes root} {
    dict for {name count} $nodes {
        if {$count > 1 && [structure::canonical $alias $name] eq $root} {
            return [list $name $count]
        }
    }
    return {}
}

# Check one layout in the current folder and print the findings
proc structure::check_layout {gds cell pairs} {
    variable ring_types
    variable channel_types

    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        error "no cell $cell in $gds"
    }

    # Flatten and extract
    set flat ${cell}_flat
    load $cell
    flatten $flat
    load $flat
    extract no all
    extract all
    save $flat
    if {![file exists $flat.ext]} {
        error "extraction wrote no $flat.ext"
    }
    lassign [structure::read_ext $flat.ext] unit alias nodes devices
    if {abs($unit - [cif scale out]) > 1e-6 * $unit} {
        error "the .ext unit of $unit um differs from the internal unit of [cif scale out] um"
    }
    set tiles [structure::read_mag $flat.mag]
    puts "check: devices [llength $devices]"

    # Find each device's channel
    set regions [dict create]
    foreach type $channel_types {
        if {[dict exists $tiles $type]} {
            dict set regions $type [structure::regions [dict get $tiles $type]]
        }
    }
    set found {}
    foreach device $devices {
        lassign $device model kind x y gate
        set channel {}
        dict for {type list} $regions {
            set channel [structure::channel $list $x $y]
            if {$channel ne ""} {
                break
            }
        }
        if {$channel eq ""} {
            error "no channel found under $model at ($x, $y)"
        }
        lappend found [list {*}$device {*}$channel]
    }

    # Check each device against the rings of its kind
    foreach kind {substrate nwell} {
        set points {}
        set members {}
        foreach device $found {
            if {[lindex $device 1] eq $kind} {
                lappend points [lrange $device 2 3]
                lappend members $device
            }
        }
        if {[llength $points] == 0} {
            continue
        }
        set material {}
        foreach type [dict get $ring_types $kind] {
            if {[dict exists $tiles $type]} {
                lappend material {*}[dict get $tiles $type]
            }
        }
        set blocks [structure::merge ring_$kind $material]
        foreach device $members escaped [structure::escapes $blocks $points] {
            if {$escaped} {
                lassign $device model kind - - - - - cx cy
                puts [format "check: open %s %s %.3f %.3f" $model $kind [expr {$cx * $unit}] [expr {$cy * $unit}]]
            }
        }
    }

    # Measure each pair, by gate or by source and drain
    foreach pair $pairs {
        set centres {}
        set missing ""
        set terminal [string match "d:*" $pair]
        foreach net [split [regsub {^d:} $pair ""] /] {
            if {![dict exists $alias $net]} {
                set missing "net $net not found"
                break
            }
            set root [structure::canonical $alias $net]
            set split [structure::split_name $alias $nodes $root]
            if {[llength $split] > 0} {
                set missing "net $net is split, [lindex $split 0] is on [lindex $split 1] unconnected nodes"
                break
            }
            set area 0.0
            set sx 0.0
            set sy 0.0
            foreach device $found {
                lassign $device model kind x y gate terminals weight cx cy
                if {$terminal} {
                    set nets {}
                    foreach name $terminals {
                        lappend nets [structure::canonical $alias $name]
                    }
                    set member [expr {$root in $nets}]
                } else {
                    set member [expr {[structure::canonical $alias $gate] eq $root}]
                }
                if {$member} {
                    set area [expr {$area + $weight}]
                    set sx [expr {$sx + $weight * $cx}]
                    set sy [expr {$sy + $weight * $cy}]
                }
            }
            if {$area == 0.0} {
                if {$terminal} {
                    set missing "no device with a source or drain on $net"
                } else {
                    set missing "no device gated by $net"
                }
                break
            }
            lappend centres [list $root [expr {$sx / $area}] [expr {$sy / $area}]]
        }
        if {$missing ne ""} {
            puts "check: pair $pair missing $missing"
            continue
        }
        lassign $centres first second
        lassign $first rootA ax ay
        lassign $second rootB bx by
        if {$rootA eq $rootB} {
            puts "check: pair $pair missing [join [split [regsub {^d:} $pair ""] /] { and }] are one net"
            continue
        }
        set distance [expr {hypot($ax - $bx, $ay - $by) * $unit}]
        puts [format "check: pair %s %.6f" $pair $distance]
    }
}

# Read the table of cells and pairs
proc structure::read_table {path} {
    set rows [dict create]
    set file [open $path]
    set number 0
    while {[gets $file line] >= 0} {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words 0]
        set devices [lindex $words 1]
        set words [lrange $words 2 end]
        if {$devices ni {mos none} || [llength $words] % 2 != 0} {
            close $file
            error "table line $number is not 'cell mos|none ?\[d:\]NET/NET tolerance_um ...?': $line"
        }
        set pairs {}
        foreach {pair tolerance} $words {
            if {![regexp {^(d:)?[^/:]+/[^/:]+$} $pair] || ![string is double -strict $tolerance] || $tolerance < 0} {
                close $file
                error "table line $number has a bad pair '$pair $tolerance'"
            }
            lappend pairs $pair $tolerance
        }
        if {$devices eq "none" && [llength $pairs] > 0} {
            close $file
            error "table line $number lists pairs in a cell without devices"
        }
        if {[dict exists $rows $cell]} {
            close $file
            error "table line $number repeats $cell"
        }
        dict set rows $cell [dict create devices $devices pairs $pairs]
    }
    close $file
    return $rows
}

# Run the check of one layout in a Magic of its own and collect its lines
proc structure::run_child {gds cell pairs folder} {
    global env
    variable script
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    set env(NIPRA_CHECK_ONE) $gds
    set env(NIPRA_CHECK_CELL) $cell
    set env(NIPRA_CHECK_PAIRS) [dict keys $pairs]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile $env(NIPRA_MAGICRC) \
        $script </dev/null 2>@1} output
    cd $here
    unset env(NIPRA_CHECK_ONE) env(NIPRA_CHECK_CELL) env(NIPRA_CHECK_PAIRS)
    set file [open [file join $folder check.out] w]
    puts $file $output
    close $file
    return $output
}

# Judge one layout from its child's lines
proc structure::judge {cell row output} {
    variable ring_names
    set problems {}
    set notes {}
    set worst {}

    set errors [regexp -all -inline -line {^Error while reading.*$} $output]
    if {[llength $errors] > 0} {
        return [list [list "layout unreadable, [string trimright [lindex $errors 0] {: }]"] {} {}]
    }
    if {[regexp -line {^check: error (.*)$} $output -> message]} {
        return [list [list "check stopped: $message"] {} {}]
    }
    if {![regexp -line {^check: done$} $output]} {
        return [list [list "Magic stopped before the check ended"] {} {}]
    }

    regexp -line {^check: devices (\d+)$} $output -> count
    set expected [dict get $row devices]
    if {$expected eq "mos" && $count == 0} {
        lappend problems "no MOS device found where devices are expected"
    } elseif {$expected eq "none" && $count > 0} {
        lappend problems "$count MOS devices found where none are expected"
    }

    set open [regexp -all -inline -line {^check: open \S+ \S+ \S+ \S+$} $output]
    if {[llength $open] > 0} {
        lassign [lindex $open 0] - - model kind x y
        lappend problems "[llength $open] of $count devices outside their rings,\
            first $model at ($x, $y) um not enclosed by [dict get $ring_names $kind]"
    } elseif {$count > 0} {
        lappend notes "$count devices in rings"
    } else {
        lappend notes "no MOS devices"
    }

    set measured [dict create]
    foreach line [split $output \n] {
        if {[string match "check: pair *" $line]} {
            dict set measured [lindex $line 2] [lrange $line 3 end]
        }
    }
    foreach {pair tolerance} [dict get $row pairs] {
        if {![dict exists $measured $pair]} {
            lappend problems "$pair not measured"
            continue
        }
        set result [dict get $measured $pair]
        if {[lindex $result 0] eq "missing"} {
            lappend problems "$pair [join [lrange $result 1 end]]"
            continue
        }
        set distance [lindex $result 0]
        if {$worst eq "" || $distance > [lindex $worst 0]} {
            set worst [list $distance $pair]
        }
        set text [format "%s centroids %.3f um apart" $pair $distance]
        # Allow 1e-6 um, far below the grid, for the rounding of the unit conversion
        if {$distance > $tolerance + 1e-6} {
            lappend problems [format "%s, over the tolerance of %.3f um" $text $tolerance]
        } else {
            lappend notes [format "%s (tolerance %.3f um)" $text $tolerance]
        }
    }
    return [list $problems $notes $worst]
}

# Check every built layout against the table
proc structure::main {} {
    global env
    foreach name {NIPRA_LAYOUTS NIPRA_TABLE NIPRA_CHECK_DIR} {
        if {![info exists env($name)]} {
            puts "structure: error, $name is not set"
            exit 2
        }
    }
    if {![info exists env(NIPRA_MAGICRC)]} {
        set env(NIPRA_MAGICRC) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    }
    if {[catch {structure::read_table $env(NIPRA_TABLE)} table]} {
        puts "structure: error, $table"
        exit 2
    }
    if {[llength $env(NIPRA_LAYOUTS)] == 0} {
        puts "structure: error, no layouts given"
        exit 2
    }
    set folder [file normalize $env(NIPRA_CHECK_DIR)]
    file mkdir $folder

    # Match built layouts and table rows
    set layouts [dict create]
    foreach path $env(NIPRA_LAYOUTS) {
        dict set layouts [file rootname [file tail $path]] [file normalize $path]
    }
    set checked 0
    set failed 0
    set worst {}
    dict for {cell gds} $layouts {
        incr checked
        set problems {}
        set notes {}
        set found {}
        if {![dict exists $table $cell]} {
            set problems [list "built but not in the table"]
        } elseif {![file isfile $gds] || ![file readable $gds] || [file size $gds] == 0} {
            set problems [list "layout missing or empty ($gds)"]
        } else {
            set row [dict get $table $cell]
            set output [structure::run_child $gds $cell [dict get $row pairs] [file join $folder $cell]]
            lassign [structure::judge $cell $row $output] problems notes found
        }
        if {[llength $found] > 0 && ($worst eq "" || [lindex $found 0] > [lindex $worst 0])} {
            set worst [list {*}$found $cell]
        }
        if {[llength $problems] > 0} {
            incr failed
            puts "structure: $cell FAIL, [join [concat $problems $notes] {, }]"
        } else {
            puts "structure: $cell ok, [join $notes {, }]"
        }
        flush stdout
    }

    # Report table rows without a layout
    dict for {cell row} $table {
        if {![dict exists $layouts $cell]} {
            puts "structure: $cell FAIL, listed in the table but not built"
            incr checked
            incr failed
            flush stdout
        }
    }

    # Summarise
    if {$worst eq ""} {
        set tail "no pair measured"
    } else {
        lassign $worst distance pair cell
        set tail [format "worst pair offset %.3f um in %s (%s)" $distance $cell $pair]
    }
    puts "structure: $checked cells, $failed failed, $tail"
    flush stdout
    exit [expr {$failed > 0 ? 1 : 0}]
}

if {[info exists env(NIPRA_CHECK_ONE)]} {
    if {[catch {structure::check_layout $env(NIPRA_CHECK_ONE) $env(NIPRA_CHECK_CELL) \
            $env(NIPRA_CHECK_PAIRS)} message]} {
        puts "check: error [lindex [split $message \n] 0]"
    } else {
        puts "check: done"
    }
    flush stdout
    exit 0
}
structure::main
