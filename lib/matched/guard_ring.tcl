namespace eval matched {
    variable ring_layers {
        p {tap psubdiff contact psubdiffcont well {}}
        n {tap nsubdiff contact nsubdiffcont well nwell}
    }
    variable ring_least_width {p 0.41 n 0.48}
    variable contact_width 0.17
    variable nwell_overlap 0.18
}

# Four strips that fill the space between two nested rectangles.
proc matched::ring_strips {inner outer} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    return [list \
        [list $ox1 $oy1 $ox2 $iy1] \
        [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] \
        [list $ix2 $iy1 $ox2 $iy2]]
}

proc matched::paint_ring {layer inner outer} {
    foreach strip [ring_strips $inner $outer] {
        rect $layer $strip
    }
}

proc matched::check_ring_box {caller rect width} {
    set rect [check_rect "$caller: -box" $rect]
    lassign $rect x1 y1 x2 y2
    if {$x2 - $x1 < $width || $y2 - $y1 < $width} {
        error "$caller: -box {$rect} is smaller than the ring width $width um"
    }
    return $rect
}

# Paints a closed tap ring into the cell being edited, with its inner edge on
# the given box, and returns the ring's outer and inner rectangles.
proc matched::draw_guard_ring {type inner width} {
    variable ring_layers
    variable contact_width
    variable nwell_overlap
    set layers [dict get $ring_layers $type]
    set outer [expand $inner $width]
    set inset [on_grid [expr {($width - $contact_width) / 2.0}]]

    paint_ring [dict get $layers tap] $inner $outer
    paint_ring [dict get $layers contact] [expand $inner $inset] [expand $inner [expr {$width - $inset}]]
    paint_ring locali $inner $outer
    paint_ring viali [expand $inner $inset] [expand $inner [expr {$width - $inset}]]
    paint_ring metal1 $inner $outer

    set well [dict get $layers well]
    if {$well ne ""} {
        paint_ring $well [expand $inner -$nwell_overlap] [expand $outer $nwell_overlap]
    }
    return [dict create outer $outer inner $inner]
}

proc matched::guard_ring {args} {
    variable build_dir
    variable ring_least_width
    set caller matched::guard_ring
    set o [options $caller [list -name guard_ring -type p -box {0 0 10 10} \
        -width 0.6 -net "" -dir $build_dir] $args]

    set name [cell_name $caller [dict get $o -name]]
    set type [dict get $o -type]
    if {$type ni {p n}} {
        error "$caller: -type must be p (substrate ring) or n (ring in nwell), got '$type'"
    }
    set width [length $caller -width [dict get $o -width] [dict get $ring_least_width $type]]
    set inner [check_ring_box $caller [dict get $o -box] $width]
    set net [dict get $o -net]
    if {$net eq ""} {
        set net [expr {$type eq "p" ? "VSS" : "VDD"}]
    }

    set previous [start_cell $caller $name]
    set ring [draw_guard_ring $type $inner $width]
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    set port [list metal1 [list $ix1 $oy1 $ix2 $iy1]]
    return [dict merge [finish_cell $name [dict get $o -dir] [list $net $port] $previous] $ring]
}
