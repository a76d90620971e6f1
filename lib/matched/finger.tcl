namespace eval matched {
    variable finger_least_width 0.14   ;# met1.1 and met2.1
    variable finger_most_width 3.0     ;# wider metal needs 0.28 um of space
    variable finger_least_space 0.14   ;# met1.2 and met2.2
    variable finger_most_space 0.5
    variable finger_least_length 1.0
    variable finger_spine_width 0.32   ;# a via1 landing
}

# FINGER CAPACITOR
# The generator draws the fingers, their spines and nothing else, so the
# parent must keep the field under and around them clear of metal,
# diffusion and poly, or the value moves.
proc matched::finger_cap {args} {
    variable build_dir
    variable finger_least_width
    variable finger_most_width
    variable finger_least_space
    variable finger_most_space
    variable finger_least_length
    variable finger_spine_width
    variable via1_size
    set caller matched::finger_cap
    set o [options $caller [list -name finger_cap -fingers 8 -length 6.3 -width 0.14 \
        -space 0.14 -dir $build_dir] $args]
    set name [cell_name $caller [dict get $o -name]]
    set fingers [dict get $o -fingers]
    if {![string is entier -strict $fingers] || $fingers < 2} {
        error "$caller: -fingers must be a whole number of at least 2, got '$fingers'"
    }
    # A finger is at least 1 um long, about three spine widths, because its
    # tip stands off the other spine by the space (up to 0.5 um) and every
    # pair must still face over half of the shortest finger.
    set length [length $caller -length [dict get $o -length] $finger_least_length]
    set width [length $caller -width [dict get $o -width] $finger_least_width $finger_most_width]
    set space [length $caller -space [dict get $o -space] $finger_least_space $finger_most_space]

    # GEOMETRY
    set pitch [expr {$width + $space}]
    set spine $finger_spine_width
    set top_spine [expr {$spine + $length + $space}]
    set half_via [expr {$via1_size / 2.0}]
    set first [on_grid [expr {max(0.0, $half_via - $width / 2.0)}]]
    set centre [on_grid [expr {$first + $width / 2.0}]]
    set right [expr {max($first + ($fingers - 1) * $pitch + $width,
        $centre + ($fingers - 1) * $pitch + $half_via)}]
    set spine_a [list 0.0 0.0 $right $spine]
    set spine_b [list 0.0 $top_spine $right [expr {$top_spine + $spine}]]

    # DRAWING
    set previous [start_cell $caller $name]
    foreach layer {metal1 metal2} {
        rect $layer $spine_a
        rect $layer $spine_b
    }
    for {set i 0} {$i < $fingers} {incr i} {
        set x [expr {$first + $i * $pitch}]
        if {$i % 2 == 0} {
            set finger [list $x $spine [expr {$x + $width}] [expr {$spine + $length}]]
            set via_y [expr {$spine / 2.0}]
        } else {
            set finger [list $x [expr {$top_spine - $length}] [expr {$x + $width}] $top_spine]
            set via_y [expr {$top_spine + $spine / 2.0}]
        }
        rect metal1 $finger
        rect metal2 $finger
        via1_at [expr {$centre + $i * $pitch}] $via_y
    }

    set ports [list A [list metal1 $spine_a] B [list metal1 $spine_b]]
    set result [finish_cell $name [dict get $o -dir] $ports $previous]
    dict set result facing_length [on_grid [expr {($fingers - 1) * ($length - $space)}]]
    return $result
}
