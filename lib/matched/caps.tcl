namespace eval matched {
    variable mim_least 2.0
    variable mim_most 30.0
    variable capm_metal3_space 1.36
    variable tab_width 0.4
    variable track_width 0.4
    variable track_space 0.4
    variable channel_margin 0.5
    variable bar_width 1.0
    variable strap_width 0.6
    variable strap_space 0.5
    variable via2_size 0.28
    variable capm_metal3_rule 1.34
    variable via2_capm_space 0.1
    variable via2_metal3_surround 0.025
    variable via2_metal2_end 0.045
    variable under_track_width 0.28
    variable under_track_space 0.14
}

# MIM DEVICE
proc matched::mim_cell {width length} {
    return [device_cell [string map {. p} "matched_mim_${width}x${length}"] \
        sky130_fd_pr__cap_mim_m3_1 [dict create w $width l $length]]
}

# Layer boxes of the drawn device, in um from its origin.
proc matched::mim_geometry {width length} {
    set name [mim_cell $width $length]
    set parent [cellname list self]
    load $name -silent
    set geometry [dict create]
    foreach {key layer} {metal3 metal3 capm mimcap top mimcc via3 via3} {
        box values -1000000 -1000000 1000000 1000000
        select clear
        select area $layer
        dict set geometry $key [lmap value [select bbox] {um $value}]
    }
    select clear
    load $parent -silent
    return $geometry
}

proc matched::place_mim {width length x y} {
    place_cell [mim_cell $width $length] $x $y
}

proc matched::via2_at {x y} {
    variable via2_size
    set h [expr {$via2_size / 2.0}]
    rect via2 [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# UNIT CAPACITOR
proc matched::unit_cap {args} {
    variable build_dir
    variable mim_least
    variable mim_most
    set caller matched::unit_cap
    set o [options $caller [list -name unit_cap -width 3.0 -length 3.0 -dir $build_dir] $args]
    set name [cell_name $caller [dict get $o -name]]
    set width [length $caller -width [dict get $o -width] $mim_least $mim_most]
    set length [length $caller -length [dict get $o -length] $mim_least $mim_most]

    set previous [start_cell $caller $name]
    set geometry [mim_geometry $width $length]
    lassign [dict get $geometry metal3] mx1 my1
    set dx [expr {-$mx1}]
    set dy [expr {-$my1}]
    place_mim $width $length $dx $dy

    lassign [shift [dict get $geometry top] $dx $dy] tx1 ty1 tx2 ty2
    lassign [shift [dict get $geometry capm] $dx $dy] cx1 cy1 cx2 cy2
    lassign [shift [dict get $geometry via3] $dx $dy] vx1
    set ports [list \
        TOP [list metal4 [list $tx1 $ty1 $tx2 $ty2]] \
        BOTTOM [list metal3 [list $cx2 $cy1 $vx1 $cy2]]]
    return [finish_cell $name [dict get $o -dir] $ports $previous]
}

# GROUP MAP
proc matched::parse_map {caller map groups off_centroid} {
    if {[llength $map] == 0} {
        error "$caller: -map is empty"
    }
    set rows {}
    foreach row $map {
        set units [split [string map {" " ""} $row] ""]
        if {[llength $units] == 0} {
            error "$caller: -map has an empty row"
        }
        lappend rows $units
    }
    set columns [llength [lindex $rows 0]]
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] != $columns} {
            error "$caller: -map rows are of unequal length (row $index has [llength $row] units, row 1 has $columns)"
        }
    }

    set found {}
    set index 0
    foreach row $rows {
        incr index
        foreach unit $row {
            if {$unit eq "."} continue
            if {![regexp {^[A-Z]$} $unit]} {
                error "$caller: -map row $index holds '$unit', which is neither a group letter A to Z nor a dummy '.'"
            }
            if {[llength $groups] && $unit ni $groups} {
                error "$caller: -map row $index holds group $unit, which is not in -groups {$groups}"
            }
            if {$unit ni $found} {
                lappend found $unit
            }
        }
    }
    if {[llength $found] == 0} {
        error "$caller: -map holds no group"
    }
    if {[llength $groups] == 0} {
        set groups [lsort $found]
    }
    foreach group $groups {
        if {![regexp {^[A-Z]$} $group]} {
            error "$caller: -groups holds '$group', which is not a group letter A to Z"
        }
        if {$group ni $found} {
            error "$caller: group $group of -groups has no unit in -map"
        }
    }
    if {[llength [lsort -unique $groups]] != [llength $groups]} {
        error "$caller: -groups names a group twice: {$groups}"
    }
    foreach group $off_centroid {
        if {$group ni $groups} {
            error "$caller: -off_centroid names $group, which is not a group of the map"
        }
    }
    return [list $rows $groups]
}

# Twice the centroid of each group, in map rows and columns, so that the test
# stays in integers.
proc matched::centroids {rows} {
    set sums [dict create]
    set r 0
    foreach row $rows {
        set c 0
        foreach unit $row {
            if {$unit ne "."} {
                dict update sums $unit sum {
                    if {![info exists sum]} {set sum {0 0 0}}
                    lassign $sum n sr sc
                    set sum [list [incr n] [incr sr $r] [incr sc $c]]
                }
            }
            incr c
        }
        incr r
    }
    return $sums
}

proc matched::check_centroid {caller rows groups off_centroid} {
    set nr [llength $rows]
    set nc [llength [lindex $rows 0]]
    set sums [centroids $rows]
    foreach group $groups {
        if {$group in $off_centroid} continue
        lassign [dict get $sums $group] n sr sc
        if {2 * $sr != $n * ($nr - 1) || 2 * $sc != $n * ($nc - 1)} {
            set row [format %.3g [expr {double($sr) / $n}]]
            set column [format %.3g [expr {double($sc) / $n}]]
            set centre "[format %.3g [expr {($nr - 1) / 2.0}]], [format %.3g [expr {($nc - 1) / 2.0}]]"
            error "$caller: group $group is not common-centroid (its centroid is at row $row, column $column, the map's centre at $centre); name it in -off_centroid to allow this"
        }
    }
}

# CAPACITOR ARRAY
proc matched::cap_array {args} {
    variable build_dir
    variable mim_least
    variable mim_most
    set caller matched::cap_array
    set o [options $caller [list -name cap_array -map {} -groups {} -off_centroid {} \
        -width 3.0 -length 3.0 -routing channel -dir $build_dir] $args]
    set name [cell_name $caller [dict get $o -name]]
    set width [length $caller -width [dict get $o -width] $mim_least $mim_most]
    set length [length $caller -length [dict get $o -length] $mim_least $mim_most]
    set routing [dict get $o -routing]
    if {$routing ni {channel under}} {
        error "$caller: -routing must be channel or under, got '$routing'"
    }
    lassign [parse_map $caller [dict get $o -map] [dict get $o -groups] [dict get $o -off_centroid]] rows groups
    check_centroid $caller $rows $groups [dict get $o -off_centroid]
    if {$routing eq "under"} {
        check_under_slots $caller $rows $groups $width $length
    }

    set previous [start_cell $caller $name]
    if {$routing eq "under"} {
        lassign [under_array $rows $groups $width $length] ports pitch
    } else {
        lassign [channel_array $rows $groups $width $length] ports pitch
    }
    set result [finish_cell $name [dict get $o -dir] $ports $previous]
    dict set result groups $groups
    dict set result pitch $pitch
    return $result
}

# CHANNEL ROUTING
# Each row of units has a channel beside it with one met2 track per group.
proc matched::channel_array {rows groups width length} {
    variable capm_metal3_space
    variable tab_width
    variable track_width
    variable track_space
    variable channel_margin
    variable bar_width
    variable strap_width
    variable strap_space
    set geometry [mim_geometry $width $length]

    # UNIT FRAME
    # Every box below is taken from the unit's metal3 corner.
    lassign [dict get $geometry metal3] mx1 my1 mx2 my2
    set unit_w [expr {$mx2 - $mx1}]
    set unit_h [expr {$my2 - $my1}]
    set origin_x [expr {-$mx1}]
    set origin_y [expr {-$my1}]
    lassign [shift [dict get $geometry capm] $origin_x $origin_y] cx1 cy1 cx2 cy2
    lassign [shift [dict get $geometry top] $origin_x $origin_y] tx1 ty1 tx2 ty2
    set centre_x [expr {($cx1 + $cx2) / 2.0}]

    # A tab is metal3 of the bottom plate, so it keeps capm.11 spacing from
    # the capm of every other unit.
    set tab_x1 [on_grid [expr {$cx2 + $capm_metal3_space}]]
    set tab_x2 [expr {$tab_x1 + $tab_width}]
    set pitch_x [expr {max($unit_w + $capm_metal3_space, $tab_x2 + $capm_metal3_space - $cx1)}]
    set pitch_x [expr {ceil($pitch_x * 20.0) / 20.0}]

    set has_core_dummy [expr {[lsearch [concat {*}$rows] .] >= 0}]
    set tracks $groups
    if {$has_core_dummy} {
        lappend tracks .
    }
    set nt [llength $tracks]
    set channel [expr {max($capm_metal3_space, \
        2 * $channel_margin + $nt * $track_width + ($nt - 1) * $track_space, \
        2 * $channel_margin + $bar_width)}]
    set channel [expr {ceil($channel * 20.0) / 20.0}]
    set pitch_y [expr {$unit_h + $channel}]

    set nr [llength $rows]
    set nc [llength [lindex $rows 0]]
    set rows_all [expr {$nr + 2}]
    set columns_all [expr {$nc + 2}]

    # Map row 0 is the top row of the core.
    set kind [dict create]
    for {set r 0} {$r < $rows_all} {incr r} {
        for {set c 0} {$c < $columns_all} {incr c} {
            set unit ring
            if {$r > 0 && $r <= $nr && $c > 0 && $c <= $nc} {
                set unit [lindex $rows [expr {$nr - $r}] [expr {$c - 1}]]
            }
            dict set kind $r,$c $unit
        }
    }

    # UNITS
    for {set r 0} {$r < $rows_all} {incr r} {
        for {set c 0} {$c < $columns_all} {incr c} {
            place_mim $width $length [expr {$c * $pitch_x + $origin_x}] [expr {$r * $pitch_y + $origin_y}]
        }
    }

    # DUMMY RING BOTTOM PLATES
    set last_c [expr {$columns_all - 1}]
    set last_r [expr {$rows_all - 1}]
    foreach r [list 0 $last_r] {
        for {set c 0} {$c < $last_c} {incr c} {
            set y [expr {$r * $pitch_y}]
            rect metal3 [list [expr {$c * $pitch_x + $unit_w}] $y [expr {($c + 1) * $pitch_x}] [expr {$y + $unit_h}]]
        }
    }
    foreach c [list 0 $last_c] {
        for {set r 0} {$r < $last_r} {incr r} {
            set x [expr {$c * $pitch_x}]
            rect metal3 [list $x [expr {$r * $pitch_y + $unit_h}] [expr {$x + $unit_w}] [expr {($r + 1) * $pitch_y}]]
        }
    }

    # BOTTOM-PLATE TRACKS
    # Rows of the lower half send their tabs down, rows of the upper half up,
    # so the core is routed alike on both sides of the channel that holds the
    # top-plate join. The track order turns by one group from channel to
    # channel, so that every group lies next to the dummy rows equally often.
    set lower [expr {($nr + 1) / 2}]
    set strap_x2 [expr {-$capm_metal3_space - $cx1 - $strap_space}]
    set left_x [expr {$strap_x2 - [llength $groups] * ($strap_width + $strap_space) + $strap_space}]
    set right_x [expr {$nc * $pitch_x + $tab_x2 + $channel_margin}]
    set track_y [dict create]
    for {set r 1} {$r <= $nr} {incr r} {
        set j [expr {$r - 1}]
        set order [concat [lrange $tracks [expr {$j % $nt}] end] [lrange $tracks 0 [expr {$j % $nt - 1}]]]
        set step [expr {$track_width + $track_space}]
        if {$r <= $lower} {
            set base [expr {($r - 1) * $pitch_y + $unit_h + $channel_margin}]
        } else {
            set base [expr {($r + 1) * $pitch_y - $channel_margin - $track_width}]
            set step [expr {-$step}]
        }
        set k 0
        foreach track $order {
            set y1 [expr {$base + $k * $step}]
            set y2 [expr {$y1 + $track_width}]
            rect metal2 [list $left_x $y1 $right_x $y2]
            dict set track_y $track $r [list $y1 $y2]
            incr k
        }
    }

    # TABS
    for {set r 1} {$r <= $nr} {incr r} {
        for {set c 1} {$c <= $nc} {incr c} {
            lassign [dict get $track_y [dict get $kind $r,$c] $r] y1 y2
            set x1 [expr {$c * $pitch_x + $tab_x1}]
            set x2 [expr {$c * $pitch_x + $tab_x2}]
            if {$r <= $lower} {
                rect metal3 [list $x1 $y1 $x2 [expr {$r * $pitch_y}]]
            } else {
                rect metal3 [list $x1 [expr {$r * $pitch_y + $unit_h}] $x2 $y2]
            }
            via2_at [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }
    if {$has_core_dummy} {
        dict for {r span} [dict get $track_y .] {
            lassign $span y1 y2
            via2_at [expr {$unit_w / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }

    # GROUP STRAPS
    set group_ports {}
    set k 0
    set spans [concat {*}[lmap {track by_row} $track_y {dict values $by_row}]]
    set strap_low [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
    set strap_high [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    foreach group $groups {
        set x2 [expr {$strap_x2 - $k * ($strap_width + $strap_space)}]
        set x1 [expr {$x2 - $strap_width}]
        set strap [list $x1 $strap_low $x2 $strap_high]
        rect metal3 $strap
        dict for {r span} [dict get $track_y $group] {
            lassign $span y1 y2
            via2_at [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
        lappend group_ports $group [list metal3 $strap]
        incr k
    }

    # TOP-PLATE GRID
    # One metal4 bar over each core column, joined by a bar in the middle
    # channel. The bars cross every track of the inner channels once.
    set bar_h [expr {$bar_width / 2.0}]
    set join_y1 [expr {$lower * $pitch_y + $unit_h + ($channel - $bar_width) / 2.0}]
    set join_y2 [expr {$join_y1 + $bar_width}]
    for {set c 1} {$c <= $nc} {incr c} {
        set x [expr {$c * $pitch_x + $centre_x}]
        rect metal4 [list [expr {$x - $bar_h}] [expr {$pitch_y + $ty1}] [expr {$x + $bar_h}] \
            [expr {max($join_y2, $nr * $pitch_y + $ty2)}]]
    }
    set join [list [expr {$pitch_x + $centre_x - $bar_h}] $join_y1 [expr {$nc * $pitch_x + $centre_x + $bar_h}] $join_y2]
    rect metal4 $join

    # DUMMY TOP PLATES
    # The ring's top plates are joined by metal4 outside the ring.
    set outer_low [list [expr {$centre_x - $bar_h}] [expr {-$channel_margin - $bar_width}] \
        [expr {$last_c * $pitch_x + $centre_x + $bar_h}] [expr {-$channel_margin}]]
    set outer_y [expr {$last_r * $pitch_y + $unit_h + $channel_margin}]
    rect metal4 $outer_low
    rect metal4 [list [lindex $outer_low 0] $outer_y [lindex $outer_low 2] [expr {$outer_y + $bar_width}]]
    foreach c [list 0 $last_c] {
        set x [expr {$c * $pitch_x + $centre_x}]
        rect metal4 [list [expr {$x - $bar_h}] [lindex $outer_low 1] [expr {$x + $bar_h}] [expr {$outer_y + $bar_width}]]
    }
    for {set c 1} {$c < $last_c} {incr c} {
        set x [expr {$c * $pitch_x + $centre_x}]
        rect metal4 [list [expr {$x - $bar_h}] [lindex $outer_low 1] [expr {$x + $bar_h}] $ty2]
        rect metal4 [list [expr {$x - $bar_h}] [expr {$last_r * $pitch_y + $ty1}] [expr {$x + $bar_h}] [expr {$outer_y + $bar_width}]]
    }

    set ports [list TOP [list metal4 $join] {*}$group_ports \
        DUMMY_TOP [list metal4 $outer_low] \
        DUMMY_BOTTOM [list metal3 [list $unit_w 0 $pitch_x $unit_h]]]
    return [list $ports [list $pitch_x $pitch_y]]
}

# ROUTING UNDER THE UNITS
# Magic's MIM generator brings the bottom plate out to a via3 contact 1.66 um
# to the right of the capm, which would set the pitch. The under-routed unit
# drops that contact and grows its plate below the capm instead, where a via2
# reaches it from a met2 track.
proc matched::under_mim_cell {width length} {
    set name [string map {. p} "matched_mim_under_${width}x${length}"]
    if {$name in [cellname list allcells]} {
        return $name
    }
    set mim [mim_cell $width $length]
    lassign [dict get [mim_geometry $width $length] metal3] mx1 my1 mx2 my2
    set geometry [under_geometry $width $length]
    lassign [dict get $geometry capm] cx1 cy1 cx2 cy2
    set surround [dict get $geometry surround]

    set parent [cellname list self]
    cellname create $name
    load $name -silent
    place_cell $mim 0 0
    box_um [list [expr {$cx2 + $surround}] [expr {$my1 - 1.0}] [expr {$mx2 + 1.0}] [expr {$my2 + 1.0}]]
    erase via3
    erase m4
    erase m3
    rect metal3 [list $mx1 [expr {$cy1 - [dict get $geometry landing]}] [expr {$cx2 + $surround}] $cy1]
    if {$parent ne ""} {
        load $parent -silent
    }
    return $name
}

# The unit's capm, its plate's surround and the depth of the via landing
# below the capm, in um.
proc matched::under_geometry {width length} {
    variable via2_capm_space
    variable via2_size
    variable via2_metal3_surround
    set geometry [mim_geometry $width $length]
    lassign [dict get $geometry metal3] mx1
    set capm [dict get $geometry capm]
    return [dict create capm $capm surround [expr {[lindex $capm 0] - $mx1}] \
        landing [expr {$via2_capm_space + $via2_size + $via2_metal3_surround}]]
}

# Track slots across a unit. The vias must land inside the plate, so the
# slots span the capm and its surround less the via's own half width and
# met3 surround.
proc matched::under_slots {width surround} {
    variable via2_size
    variable via2_metal3_surround
    variable under_track_width
    variable under_track_space
    set margin [expr {$via2_size / 2.0 + $via2_metal3_surround}]
    set span [expr {$width + 2 * $surround - 2 * $margin}]
    set pitch [expr {$under_track_width + $under_track_space}]
    return [expr {int(floor($span / $pitch + 1e-9)) + 1}]
}

# Centres of k tracks spread evenly over the slots, from the capm's left edge
proc matched::under_positions {width slots k} {
    variable under_track_width
    variable under_track_space
    set pitch [expr {$under_track_width + $under_track_space}]
    set step 0
    if {$k > 1} {
        set step [expr {($slots - 1) / ($k - 1)}]
    }
    set positions {}
    for {set i 0} {$i < $k} {incr i} {
        lappend positions [on_grid [expr {$width / 2.0 + ($i - ($k - 1) / 2.0) * $step * $pitch}]]
    }
    return $positions
}

# Tracks that each core column needs, as a list per column, in track order.
proc matched::column_tracks {rows groups} {
    set tracks [concat $groups .]
    set nc [llength [lindex $rows 0]]
    set columns {}
    for {set c 0} {$c < $nc} {incr c} {
        set present [lmap row $rows {lindex $row $c}]
        set needed {}
        foreach track $tracks {
            if {$track in $present} {
                lappend needed $track
            }
        }
        lappend columns $needed
    }
    return $columns
}

proc matched::check_under_slots {caller rows groups width length} {
    set geometry [under_geometry $width $length]
    set slots [under_slots $width [dict get $geometry surround]]
    set c 0
    foreach tracks [column_tracks $rows $groups] {
        incr c
        if {[llength $tracks] > $slots} {
            error "$caller: column $c of -map needs [llength $tracks] bottom-plate tracks under its units, and a unit $width um wide holds $slots"
        }
    }
}

proc matched::up_to_grid {um {step 0.05}} {
    return [on_grid [expr {ceil($um / $step - 1e-6) * $step}]]
}

proc matched::under_array {rows groups width length} {
    variable capm_metal3_rule
    variable via2_capm_space
    variable via2_size
    variable via2_metal2_end
    variable under_track_width
    variable track_width
    variable track_space
    variable bar_width
    set unit [under_mim_cell $width $length]
    set geometry [under_geometry $width $length]
    lassign [dict get $geometry capm] cx1 cy1
    set surround [dict get $geometry surround]
    set landing [dict get $geometry landing]

    # UNIT FRAME
    # Every box below is taken from the unit's capm corner.
    set pitch_x [up_to_grid [expr {$width + $surround + $capm_metal3_rule}]]
    set pitch_y [up_to_grid [expr {$length + $landing + $capm_metal3_rule}]]
    set via_y [on_grid [expr {-$via2_capm_space - $via2_size / 2.0}]]
    set via_reach [expr {$via2_size / 2.0 + $via2_metal2_end}]
    set track_h [expr {$under_track_width / 2.0}]
    set bar_h [expr {$bar_width / 2.0}]

    set nr [llength $rows]
    set nc [llength [lindex $rows 0]]
    set last_r [expr {$nr + 1}]
    set last_c [expr {$nc + 1}]
    set kind [dict create]
    for {set r 0} {$r <= $last_r} {incr r} {
        for {set c 0} {$c <= $last_c} {incr c} {
            set unit_kind ring
            if {$r > 0 && $r <= $nr && $c > 0 && $c <= $nc} {
                set unit_kind [lindex $rows [expr {$nr - $r}] [expr {$c - 1}]]
            }
            dict set kind $r,$c $unit_kind
        }
    }

    # UNITS
    for {set r 0} {$r <= $last_r} {incr r} {
        for {set c 0} {$c <= $last_c} {incr c} {
            place_cell $unit [expr {$c * $pitch_x - $cx1}] [expr {$r * $pitch_y - $cy1}]
        }
    }

    # DUMMY RING BOTTOM PLATES
    foreach r [list 0 $last_r] {
        for {set c 0} {$c < $last_c} {incr c} {
            set y [expr {$r * $pitch_y}]
            rect metal3 [list [expr {$c * $pitch_x + $width + $surround}] [expr {$y - $landing}] \
                [expr {($c + 1) * $pitch_x - $surround}] [expr {$y + $length + $surround}]]
        }
    }
    foreach c [list 0 $last_c] {
        for {set r 0} {$r < $last_r} {incr r} {
            set x [expr {$c * $pitch_x}]
            rect metal3 [list [expr {$x - $surround}] [expr {$r * $pitch_y + $length + $surround}] \
                [expr {$x + $width + $surround}] [expr {($r + 1) * $pitch_y - $landing}]]
        }
    }

    # GROUP BUSES
    # One met3 bus per group below the ring, at the capm.11 distance from it.
    set bus_top [expr {-[up_to_grid $capm_metal3_rule]}]
    set bus_x1 [expr {-$surround}]
    set bus_x2 [expr {$last_c * $pitch_x + $width + $surround}]
    set bus_y [dict create]
    set group_ports {}
    set k 0
    foreach group $groups {
        set y2 [expr {$bus_top - $k * ($track_width + $track_space)}]
        set y1 [expr {$y2 - $track_width}]
        set bus [list $bus_x1 $y1 $bus_x2 $y2]
        rect metal3 $bus
        dict set bus_y $group [expr {($y1 + $y2) / 2.0}]
        lappend group_ports $group [list metal3 $bus]
        incr k
    }

    # BOTTOM-PLATE TRACKS
    # Each column carries one met2 track for every group that has a unit in
    # it, from the bus up to that group's highest unit. Core dummies land on
    # the ring's bottom row instead of a bus.
    set slots [under_slots $width $surround]
    set c 0
    foreach tracks [column_tracks $rows $groups] {
        incr c
        set x0 [expr {$c * $pitch_x}]
        foreach track $tracks x [under_positions $width $slots [llength $tracks]] {
            set x [expr {$x0 + $x}]
            set top ""
            for {set r 1} {$r <= $nr} {incr r} {
                if {[dict get $kind $r,$c] eq $track} {
                    set y [expr {$r * $pitch_y + $via_y}]
                    via2_at $x $y
                    set top $y
                }
            }
            if {$track eq "."} {
                set low $via_y
            } else {
                set low [dict get $bus_y $track]
            }
            via2_at $x $low
            rect metal2 [list [expr {$x - $track_h}] [expr {$low - $via_reach}] \
                [expr {$x + $track_h}] [expr {$top + $via_reach}]]
        }
    }

    # TOP-PLATE GRID
    # A met4 bar along each core row joins the top plates, and two spines in
    # the gaps beside the ring join the bars. No bar crosses the gaps between
    # rows, where the tracks lie open.
    set spine_left [expr {($width + $pitch_x) / 2.0}]
    set spine_right [expr {$nc * $pitch_x + $spine_left}]
    for {set r 1} {$r <= $nr} {incr r} {
        set y [expr {$r * $pitch_y + $length / 2.0}]
        rect metal4 [list [expr {$spine_left - $bar_h}] [expr {$y - $bar_h}] [expr {$spine_right + $bar_h}] [expr {$y + $bar_h}]]
    }
    set spine_y1 [expr {$pitch_y + $length / 2.0 - $bar_h}]
    set spine_y2 [expr {$nr * $pitch_y + $length / 2.0 + $bar_h}]
    set spine [list [expr {$spine_left - $bar_h}] $spine_y1 [expr {$spine_left + $bar_h}] $spine_y2]
    rect metal4 $spine
    rect metal4 [list [expr {$spine_right - $bar_h}] $spine_y1 [expr {$spine_right + $bar_h}] $spine_y2]

    # DUMMY TOP PLATES
    set ring_x1 [expr {$width / 2.0 - $bar_h}]
    set ring_x2 [expr {$last_c * $pitch_x + $width / 2.0 + $bar_h}]
    set ring_y1 [expr {$length / 2.0 - $bar_h}]
    set ring_y2 [expr {$last_r * $pitch_y + $length / 2.0 + $bar_h}]
    set ring_low [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $bar_width}]]
    rect metal4 $ring_low
    rect metal4 [list $ring_x1 [expr {$ring_y2 - $bar_width}] $ring_x2 $ring_y2]
    rect metal4 [list $ring_x1 $ring_y1 [expr {$ring_x1 + $bar_width}] $ring_y2]
    rect metal4 [list [expr {$ring_x2 - $bar_width}] $ring_y1 $ring_x2 $ring_y2]

    set ports [list TOP [list metal4 $spine] {*}$group_ports \
        DUMMY_TOP [list metal4 $ring_low] \
        DUMMY_BOTTOM [list metal3 [list [expr {$width + $surround}] [expr {-$landing}] \
            [expr {$pitch_x - $surround}] [expr {$length + $surround}]]]]
    return [list $ports [list $pitch_x $pitch_y]]
}

# TWO CAPACITORS WITH SPLIT TOP PLATES
namespace eval matched {
    variable plate_gap 0.84            ;# capm.2a
    variable plate_metal4_space 0.4    ;# met4.5b, beside a unit's met4 over 3 um wide
    variable via3_size 0.32
}

proc matched::plate_array {args} {
    variable build_dir
    variable mim_least
    variable mim_most
    set caller matched::plate_array
    set o [options $caller [list -name plate_array -map {} -width 3.0 -length 3.0 -dir $build_dir] $args]
    set name [cell_name $caller [dict get $o -name]]
    set width [length $caller -width [dict get $o -width] $mim_least $mim_most]
    set length [length $caller -length [dict get $o -length] $mim_least $mim_most]
    lassign [parse_map $caller [dict get $o -map] {} {}] rows groups
    set row_groups [check_plate_map $caller $rows $groups]
    # The array has no -off_centroid, so the hint to it is cut from the message.
    try {
        check_centroid $caller $rows $groups {}
    } on error message {
        error [regsub {; name it in -off_centroid to allow this$} $message ""]
    }

    set previous [start_cell $caller $name]
    lassign [plate_layout $row_groups $groups [llength [lindex $rows 0]] $width $length] ports pitch
    set result [finish_cell $name [dict get $o -dir] $ports $previous]
    dict set result groups $groups
    dict set result pitch $pitch
    return $result
}

# The group of each map row, top row first.
proc matched::check_plate_map {caller rows groups} {
    set row_groups {}
    set index 0
    foreach row $rows {
        incr index
        if {"." in $row} {
            error "$caller: -map row $index holds a dummy '.', and the core takes units of its two groups only"
        }
        set letters [lsort -unique $row]
        if {[llength $letters] > 1} {
            set named "[join [lrange $letters 0 end-1] {, }] and [lindex $letters end]"
            error "$caller: -map row $index mixes groups $named, and every row must hold one group"
        }
        lappend row_groups $letters
    }
    if {[llength $groups] != 2} {
        error "$caller: -map must hold exactly two groups, got [llength $groups] ([join $groups {, }])"
    }
    return $row_groups
}

# Inset of a unit's top-plate met4 from its capm, in um.
proc matched::plate_inset {width length} {
    set name [under_mim_cell $width $length]
    set parent [cellname list self]
    load $name -silent
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area metal4
    lassign [select bbox] x1
    select clear
    if {$parent ne ""} {
        load $parent -silent
    }
    lassign [dict get [under_geometry $width $length] capm] cx1
    return [on_grid [expr {[um $x1] - $cx1}]]
}

proc matched::via3_at {x y} {
    variable via3_size
    set h [expr {$via3_size / 2.0}]
    rect via3 [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc matched::plate_layout {row_groups groups nc width length} {
    variable plate_gap
    variable plate_metal4_space
    set unit [under_mim_cell $width $length]
    set geometry [under_geometry $width $length]
    lassign [dict get $geometry capm] cx1 cy1
    set margin [expr {max([dict get $geometry surround], [dict get $geometry landing])}]
    set inset [plate_inset $width $length]
    set space $plate_metal4_space
    set gap $plate_gap

    # UNIT FRAME
    # Every box below is taken from the capm corner of the bottom left ring
    # unit. A channel beside the core on each side holds one group's spine
    # and a shield rail between the spine and the core.
    set nr [llength $row_groups]
    set last_r [expr {$nr + 1}]
    set last_c [expr {$nc + 1}]
    set pitch_x [expr {$width + $gap}]
    set pitch_y [expr {$length + $gap}]
    set shield [expr {$gap + 2 * $inset - 2 * $space}]
    set bar [expr {$length - 2 * $inset}]
    set channel [expr {$gap + $space + $bar}]
    set xs [list 0.0]
    for {set c 1} {$c <= $nc} {incr c} {
        lappend xs [expr {$width + $channel + ($c - 1) * $pitch_x}]
    }
    lappend xs [expr {[lindex $xs $nc] + $width + $channel}]
    set ys {}
    for {set r 0} {$r <= $last_r} {incr r} {
        lappend ys [expr {$r * $pitch_y}]
    }
    set core_x1 [expr {[lindex $xs 1] + $inset}]
    set core_x2 [expr {[lindex $xs $nc] + $width - $inset}]
    set rail_x [list [expr {$core_x1 - $space - $shield}] [expr {$core_x1 - $space}] \
        [expr {$core_x2 + $space}] [expr {$core_x2 + $space + $shield}]]
    set spine_x [list [expr {[lindex $rail_x 0] - $space - $bar}] [expr {[lindex $rail_x 0] - $space}] \
        [expr {[lindex $rail_x 3] + $space}] [expr {[lindex $rail_x 3] + $space + $bar}]]

    # UNITS
    # The unit of the under routing has no bottom-plate contact, and its via
    # landing lies within the sheet.
    foreach x $xs {
        foreach y $ys {
            place_cell $unit [expr {$x - $cx1}] [expr {$y - $cy1}]
        }
    }

    # BOTTOM-PLATE SHEET
    # The plates and the gaps between them are one met3 sheet, which
    # surrounds every capm and so meets capm.11.
    set sheet [list [expr {-$margin}] [expr {-$margin}] \
        [expr {[lindex $xs $last_c] + $width + $margin}] [expr {[lindex $ys $last_r] + $length + $margin}]]
    rect metal3 $sheet

    # TOP-PLATE BARS AND SPINES
    # The first group's bars run to a spine in the left channel and the
    # second group's to one in the right channel, so the nets never cross.
    # Each spine spans the whole core and passes the other group's rows
    # behind a shield rail.
    # A bar is as tall as a unit's met4 and a spine as wide, because the
    # kit's KLayout deck sky130A.lydrc flags every narrow met4 shape joined
    # to wide met4 (m4.5ab).
    set cuts [dict create 0 {} 1 {}]
    set bar_y {}
    for {set r 1} {$r <= $nr} {incr r} {
        set side [lsearch $groups [lindex $row_groups [expr {$nr - $r}]]]
        set y1 [expr {[lindex $ys $r] + $inset}]
        set y2 [expr {$y1 + $bar}]
        if {$side == 0} {
            rect metal4 [list [lindex $spine_x 0] $y1 $core_x2 $y2]
        } else {
            rect metal4 [list $core_x1 $y1 [lindex $spine_x 3] $y2]
        }
        dict lappend cuts $side [list [expr {$y1 - $space}] [expr {$y2 + $space}]]
        lappend bar_y $y1 $y2
    }
    set spines [list [list [lindex $spine_x 0] [lindex $bar_y 0] [lindex $spine_x 1] [lindex $bar_y end]] \
        [list [lindex $spine_x 2] [lindex $bar_y 0] [lindex $spine_x 3] [lindex $bar_y end]]]
    foreach spine $spines {
        rect metal4 $spine
    }

    # SHIELDS
    # A rung in every gap between rows, the ring's included, so that each
    # core row sees the same shield above and below. The two rails join the
    # rungs and are cut where a bar passes to its spine.
    set rung_y {}
    for {set r 0} {$r <= $nr} {incr r} {
        set y1 [expr {[lindex $ys $r] + $length + $space - $inset}]
        set y2 [expr {$y1 + $shield}]
        rect metal4 [list [lindex $rail_x 0] $y1 [lindex $rail_x 3] $y2]
        lappend rung_y [expr {($y1 + $y2) / 2.0}]
    }
    foreach side {0 1} {
        set x1 [lindex $rail_x [expr {2 * $side}]]
        set x2 [lindex $rail_x [expr {2 * $side + 1}]]
        set y [expr {[lindex $rung_y 0] - $shield / 2.0}]
        foreach cut [dict get $cuts $side] {
            rect metal4 [list $x1 $y $x2 [lindex $cut 0]]
            set y [lindex $cut 1]
        }
        rect metal4 [list $x1 $y $x2 [expr {[lindex $rung_y end] + $shield / 2.0}]]
    }

    # DUMMY TOP PLATES
    # Bars over the ring's rows and columns join its top plates and are tied
    # to the sheet in the gaps between its units. All four are as wide as
    # the narrower side of a unit's met4, so that where they meet they are
    # either all wide metal or all narrow.
    set ring_x2 [expr {[lindex $xs $last_c] + $width - $inset}]
    set ring_y2 [expr {[lindex $ys $last_r] + $length - $inset}]
    set ring_bar [expr {min($width, $length) - 2 * $inset}]
    foreach r [list 0 $last_r] {
        set y1 [on_grid [expr {[lindex $ys $r] + ($length - $ring_bar) / 2.0}]]
        rect metal4 [list $inset $y1 $ring_x2 [expr {$y1 + $ring_bar}]]
    }
    foreach c [list 0 $last_c] {
        set x1 [on_grid [expr {[lindex $xs $c] + ($width - $ring_bar) / 2.0}]]
        rect metal4 [list $x1 $inset [expr {$x1 + $ring_bar}] $ring_y2]
    }

    # STITCHES
    # The via3 cuts in the gaps between units keep 0.32 um from every capm,
    # against the 0.14 um of capm.5.
    foreach y $rung_y {
        for {set c 1} {$c < $nc} {incr c} {
            via3_at [expr {[lindex $xs $c] + $width + $gap / 2.0}] $y
        }
        via3_at [expr {([lindex $rail_x 0] + [lindex $rail_x 1]) / 2.0}] $y
        via3_at [expr {([lindex $rail_x 2] + [lindex $rail_x 3]) / 2.0}] $y
    }
    foreach r [list 0 $last_r] {
        for {set c 0} {$c < $last_c} {incr c} {
            via3_at [expr {([lindex $xs $c] + $width + [lindex $xs $c+1]) / 2.0}] [expr {[lindex $ys $r] + $length / 2.0}]
        }
    }
    foreach c [list 0 $last_c] {
        for {set r 0} {$r < $last_r} {incr r} {
            via3_at [expr {[lindex $xs $c] + $width / 2.0}] [expr {[lindex $ys $r] + $length + $gap / 2.0}]
        }
    }

    set ports [list [lindex $groups 0] [list metal4 [lindex $spines 0]] \
        [lindex $groups 1] [list metal4 [lindex $spines 1]] \
        BOTTOM [list metal3 [list [lindex $sheet 0] [lindex $sheet 1] [lindex $sheet 2] 0.0]]]
    return [list $ports [list $pitch_x $pitch_y]]
}
