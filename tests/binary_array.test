source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set dir [helpers::workdir binary_array]

proc map_rows {map} {
    return [lmap row [dict get $map map] {split $row ""}]
}

# Units of each letter, as {A 32 ...} sorted by letter.
proc unit_counts {map} {
    set counts [dict create]
    foreach row [map_rows $map] {
        foreach unit $row {
            dict incr counts $unit
        }
    }
    return [lsort -stride 2 $counts]
}

# Offsets from the core's centre in units of a pitch, per unit of a group.
proc offsets {map group} {
    set rows [map_rows $map]
    set nr [llength $rows]
    set nc [llength [lindex $rows 0]]
    set result {}
    set r 0
    foreach row $rows {
        set c 0
        foreach unit $row {
            if {$unit eq $group} {
                lappend result [list [expr {$c - ($nc - 1) / 2.0}] [expr {($nr - 1) / 2.0 - $r}]]
            }
            incr c
        }
        incr r
    }
    return $result
}

set maps [dict create \
    6 [matched::binary_map -bits 6 -rows 8 -columns 8] \
    9 [matched::binary_map -bits 9 -rows 16 -columns 32] \
    4 [matched::binary_map -bits 4 -rows 4 -columns 8]]

# MAP
test binary_map-counts-6 {six bits give 32 units down to 1 and the termination} -body {
    set map [dict get $maps 6]
    list [unit_counts $map] [dict get $map groups] [dict get $map off_centroid]
} -result {{A 32 B 16 C 8 D 4 E 2 F 1 G 1} {A B C D E F G} {F G}}

test binary_map-counts-9 {nine bits fill a 16 x 32 core with 256 units down to 1 and the termination} -body {
    unit_counts [dict get $maps 9]
} -result {A 256 B 128 C 64 D 32 E 16 F 8 G 4 H 2 I 1 J 1}

test binary_map-dummies {four bits in a 4 x 8 core leave 16 dummies} -body {
    unit_counts [dict get $maps 4]
} -result {. 16 A 8 B 4 C 2 D 1 E 1}

test binary_map-centroids {every group of two or more units has its centroid at the centre} -body {
    set off {}
    dict for {bits map} $maps {
        set rows [map_rows $map]
        set nr [llength $rows]
        set nc [llength [lindex $rows 0]]
        dict for {group sum} [matched::centroids $rows] {
            lassign $sum n sr sc
            if {$group eq "." || $n < 2} continue
            if {2 * $sr != $n * ($nr - 1) || 2 * $sc != $n * ($nc - 1)} {
                lappend off $bits:$group
            }
        }
    }
    set off
} -result {}

test binary_map-singles-at-centre {the two single units sit on the cells next to the centre} -body {
    lmap bits {6 9 4} {
        set map [dict get $maps $bits]
        lmap group [dict get $map off_centroid] {offsets $map $group}
    }
} -result {{{{0.5 0.5}} {{-0.5 -0.5}}} {{{0.5 0.5}} {{-0.5 -0.5}}} {{{0.5 0.5}} {{-0.5 -0.5}}}}

test binary_map-quadrants {every group of four or more units has units in all four quadrants} -body {
    set short {}
    dict for {bits map} $maps {
        dict for {group count} [unit_counts $map] {
            if {$group eq "." || $count < 4} continue
            set quadrants {}
            foreach offset [offsets $map $group] {
                lassign $offset x y
                lappend quadrants [expr {$x > 0}][expr {$y > 0}]
            }
            if {[llength [lsort -unique $quadrants]] != 4} {
                lappend short $bits:$group
            }
        }
    }
    set short
} -result {}

# A group packed at the centre or along the edge would miss this by far.
test binary_map-spread {the mean distance from the centre of every group of eight or more units is within 15 % of the whole core's} -body {
    set far {}
    foreach bits {6 9} {
        set map [dict get $maps $bits]
        set all {}
        dict for {group count} [unit_counts $map] {
            set distances [lmap offset [offsets $map $group] {expr {hypot([lindex $offset 0], [lindex $offset 1])}}]
            dict set all $group [list $count [expr {[tcl::mathop::+ {*}$distances] / $count}]]
        }
        set core [expr {[tcl::mathop::+ {*}[lmap {group entry} $all {expr {[lindex $entry 0] * [lindex $entry 1]}}]] / (1 << $bits)}]
        dict for {group entry} $all {
            lassign $entry count mean
            if {$count >= 8 && abs($mean / $core - 1) > 0.15} {
                lappend far $bits:$group
            }
        }
    }
    set far
} -result {}

# ROUTING UNDER THE UNITS
proc draw_binary {dir name map {width 4.5}} {
    return [matched::cap_array -dir $dir -name $name -routing under -width $width -length $width \
        -map [dict get $map map] -groups [dict get $map groups] -off_centroid [dict get $map off_centroid]]
}

set six [draw_binary $dir six [dict get $maps 6]]
set six_netlist [helpers::extracted_netlist six $dir]

test under-six-units {every unit of the six-bit array lands on its group's bus} -body {
    helpers::mim_counts $six_netlist
} -result {{DUMMY_TOP DUMMY_BOTTOM} 36 {TOP A} 32 {TOP B} 16 {TOP C} 8 {TOP D} 4 {TOP E} 2 {TOP F} 1 {TOP G} 1}

test under-six-ports {the ports are the top plate, the groups in order and the dummies} -body {
    helpers::subckt_ports $six_netlist six
} -result {TOP A B C D E F G DUMMY_TOP DUMMY_BOTTOM}

test under-pitch {the rows stay at the unit pitch, capm + 1.55 um by capm + 1.75 um} -body {
    dict get $six pitch
} -result {6.05 6.25}

# Magic stores each plane as maximal horizontal strips, so a vertical track
# is one rectangle between the vias that cut it.
test under-tracks-under-units {every met2 track lies within a core column's bottom plates} -body {
    lassign [dict get $six pitch] pitch_x
    set outside {}
    foreach rect [helpers::mag_rects [file join $dir six.mag] {metal2}] {
        lassign $rect x1 y1 x2 y2
        set c [expr {int(floor($x1 / $pitch_x))}]
        if {$c < 1 || $c > 8 || $x1 < $c * $pitch_x - 0.2 - 1e-6 || $x2 > $c * $pitch_x + 4.7 + 1e-6} {
            lappend outside $rect
        }
    }
    set outside
} -result {}

test under-six-drc {the six-bit array is clean in Magic's full DRC} -body {
    helpers::drc_count six
} -result 0

set nine [draw_binary $dir nine [dict get $maps 9]]

test under-nine-drc {ten groups from nine bits, 512 units in a 16 x 32 core, are clean in Magic's full DRC} -body {
    helpers::drc_count nine
} -result 0

test under-nine-pitch {ten groups keep the pitch of seven} -body {
    expr {[dict get $nine pitch] eq [dict get $six pitch]}
} -result 1

test under-nine-units {every unit of the ten-group array lands on its group's bus} -body {
    helpers::mim_counts [helpers::extracted_netlist nine $dir]
} -result {{DUMMY_TOP DUMMY_BOTTOM} 100 {TOP A} 256 {TOP B} 128 {TOP C} 64 {TOP D} 32 {TOP E} 16 {TOP F} 8 {TOP G} 4 {TOP H} 2 {TOP I} 1 {TOP J} 1}

test under-core-dummies {core dummies reach the ring's bottom plates} -body {
    draw_binary $dir four [dict get $maps 4]
    list [helpers::mim_counts [helpers::extracted_netlist four $dir]] [helpers::drc_count four]
} -result {{{DUMMY_TOP DUMMY_BOTTOM} 28 {TOP A} 8 {TOP B} 4 {TOP C} 2 {TOP D} 1 {TOP DUMMY_BOTTOM} 16 {TOP E} 1} 0}

test under-small-units {five groups in a column of 2 um units, the most that fit, are clean in DRC and extract apart} -body {
    matched::cap_array -dir $dir -name small -routing under -width 2.0 -length 2.0 \
        -map {ABCDE EDCBA} -off_centroid {A B C D E}
    list [helpers::mim_counts [helpers::extracted_netlist small $dir]] [helpers::drc_count small]
} -result {{{DUMMY_TOP DUMMY_BOTTOM} 18 {TOP A} 2 {TOP B} 2 {TOP C} 2 {TOP D} 2 {TOP E} 2} 0}

# CHANNEL ROUTING
proc mag_body {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regsub -all -line {^timestamp .*$} $text ""]
}

test channel-default {the default routing is the channel routing, drawn alike} -body {
    matched::cap_array -dir $dir -name plain -map {ABAB BABA ABAB BABA}
    matched::cap_array -dir $dir -name channel -routing channel -map {ABAB BABA ABAB BABA}
    string equal [string map {plain X} [mag_body [file join $dir plain.mag]]] \
        [string map {channel X} [mag_body [file join $dir channel.mag]]]
} -result 1

cleanupTests
