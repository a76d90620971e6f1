namespace eval matched {
    # device, gate layer, diffusion contact and least gate length
    variable mos_kinds {
        n,regular {sky130_fd_pr__nfet_01v8 nfet ndiffc 0.15}
        p,regular {sky130_fd_pr__pfet_01v8 pfet pdiffc 0.15}
        n,lvt {sky130_fd_pr__nfet_01v8_lvt nfetlvt ndiffc 0.15}
        p,lvt {sky130_fd_pr__pfet_01v8_lvt pfetlvt pdiffc 0.35}
    }
    variable mos_least_width 0.42
    # Below 0.26 um Magic's generator staggers the gate contacts, and ours
    # must all sit in one row.
    variable row_least_length 0.26
    variable column_width 0.23
    variable via1_size 0.26
    variable via1_landing 0.32
    variable mos_strap_height 0.32
    variable mos_strap_pitch 0.52
    variable mos_strap_gap 0.2
    variable mos_strap_overhang 0.2
    variable ring_clearance 0.4
    variable ring_width 0.6
    variable via2_landing 0.4
    variable metal3_width 0.4
    variable tg_ring_gap 0.6
    # Shift between the last column of one diffusion and the first of the
    # next where a row is split: two contact columns, their diffusion
    # enclosure and the diffusion spacing, with room for the column risers.
    variable row_break 0.7
}

# ARGUMENTS
proc matched::mos_kind {caller type flavour} {
    variable mos_kinds
    if {$type ni {n p}} {
        error "$caller: -type must be n (nfet) or p (pfet), got '$type'"
    }
    if {$flavour ni {regular lvt}} {
        error "$caller: -flavour must be regular or lvt, got '$flavour'"
    }
    lassign [dict get $mos_kinds $type,$flavour] device gate contact least
    return [dict create device $device gate $gate contact $contact least $least type $type]
}

proc matched::mos_size {caller kinds width length} {
    variable mos_least_width
    variable row_least_length
    set least $row_least_length
    foreach kind $kinds {
        set least [expr {max($least, [dict get $kind least])}]
    }
    set width [length $caller -width $width $mos_least_width]
    set length [length $caller -length $length $least]
    # Magic's generator centres the gate on its origin, so half of each side
    # must fall on the 5 nm grid.
    foreach option {-width -length} value [list $width $length] {
        if {[iu $value] % 2} {
            error "$caller: $option must be a multiple of 0.01 um, got $value"
        }
    }
    return [list $width $length]
}

proc matched::whole {caller option value least} {
    if {![string is entier -strict $value] || $value < $least} {
        error "$caller: $option must be a whole number of at least $least, got '$value'"
    }
    return [expr {$value}]
}

proc matched::flag {caller option value} {
    if {$value ni {0 1}} {
        error "$caller: $option must be 0 or 1, got '$value'"
    }
    return $value
}

# FINGERS
# One finger from Magic's generator, with guard 0 so that the ring is ours,
# and its gate contact on one side (top or bottom). Fingers are placed one by
# one, so that neighbours of one row may have their contacts on either side.
proc matched::finger_cell {kind width length side} {
    set device [dict get $kind device]
    set name [string map {. p} "matched_[string range $device 14 end]_w${width}_l${length}_$side"]
    return [device_cell $name $device [dict create w $width l $length nf 1 guard 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]]
}

# Bounding box of the paint of one layer, or of all layers, inside the area
# and cut to it.
proc matched::paint_bbox {area {layer ""}} {
    box_um $area
    select clear
    select area {*}$layer
    set bbox [lmap value [select bbox] {um $value}]
    select clear
    return $bbox
}

# Geometry of one finger, in um from its cell's origin. The pitch of a row
# is the distance between the finger's two diffusion contacts.
proc matched::finger_geometry {kind width length side} {
    set name [finger_cell $kind $width $length $side]
    set parent [cellname list self]
    load $name -silent
    lassign [paint_bbox {-1000 -1000 1000 1000} [dict get $kind gate]] gx1 gy1 gx2 gy2
    lassign [paint_bbox [list -1000 -1000 $gx1 1000] [dict get $kind contact]] cx1 - cx2
    if {$side eq "top"} {
        set pad_area [list -1000 [expr {$gy2 + 0.005}] 1000 1000]
    } else {
        set pad_area [list -1000 -1000 1000 [expr {$gy1 - 0.005}]]
    }
    lassign [paint_bbox $pad_area metal1] px1 py1 px2 py2
    load $parent -silent
    if {abs(($gy2 - $gy1) - $width) > 0.001 || abs(($gx2 - $gx1) - $length) > 0.001} {
        error "matched: the gate of $name is [expr {$gx2 - $gx1}] by [expr {$gy2 - $gy1}] um, not $length by $width um"
    }
    set centre [expr {($gx1 + $gx2) / 2.0}]
    return [dict create cell $name centre $centre channel [list $gy1 $gy2] \
        pitch [expr {2.0 * ($centre - ($cx1 + $cx2) / 2.0)}] \
        pads [list $py1 $py2] pad_width [expr {$px2 - $px1}]]
}

# Draws a row of fingers, each with its gate contact on the side given in
# sides, with the first column at x and the channel's lower edge at y, and
# returns its geometry in the cell's um. Before each finger index in breaks
# the diffusion is cut, so that the row holds one column more there: the
# last column of one diffusion and the first of the next.
proc matched::mos_row {kind width length sides x y {breaks {}}} {
    variable row_break
    set row [dict create sides $sides pads {} gates {}]
    foreach side [lsort -unique $sides] {
        set finger [finger_geometry $kind $width $length $side]
        set pitch [dict get $finger pitch]
        lassign [dict get $finger channel] cy1 cy2
        set dy [on_grid [expr {$y - $cy1}]]
        dict set row pitch $pitch
        dict set row channel [list [expr {$cy1 + $dy}] [expr {$cy2 + $dy}]]
        dict set row pad_width [dict get $finger pad_width]
        dict set row pads $side [lmap value [dict get $finger pads] {expr {$value + $dy}}]
        dict set fingers $side [list [dict get $finger cell] [dict get $finger centre] $dy]
    }
    set x0 [on_grid [expr {$x + $pitch / 2.0}]]
    set columns [list [expr {$x0 - 0.5 * $pitch}]]
    set shift 0.0
    set k 0
    foreach side $sides {
        if {$k in $breaks} {
            set shift [expr {$shift + $row_break}]
            lappend columns [expr {$x0 + ($k - 0.5) * $pitch + $shift}]
        }
        lassign [dict get $fingers $side] cell centre dy
        set gate [on_grid [expr {$x0 + $k * $pitch + $shift}]]
        place_cell $cell [expr {$gate - $centre}] $dy
        dict lappend row gates $gate
        lappend columns [expr {$x0 + ($k + 0.5) * $pitch + $shift}]
        incr k
    }
    dict set row columns $columns
    return $row
}

# ROUTING
proc matched::via1_at {x y} {
    variable via1_size
    variable via1_landing
    set h [expr {$via1_size / 2.0}]
    set v [expr {$via1_landing / 2.0}]
    rect metal1 [list [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]]
    rect via1 [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc matched::via2_landing_at {x y} {
    variable via2_landing
    set h [expr {$via2_landing / 2.0}]
    rect metal3 [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    via2_at $x $y
}

# Indices of the items of a list that equal the net.
proc matched::indices {items net} {
    return [lsearch -all -exact $items $net]
}

proc matched::outward {side} {
    return [expr {$side eq "top" ? 1 : -1}]
}

# The channel's edge on a side.
proc matched::channel_edge {row side} {
    lassign [dict get $row channel] y1 y2
    return [expr {$side eq "top" ? $y2 : $y1}]
}

# Strap levels count outward on a side. Where the side has gate contacts,
# level 0 sits on them; elsewhere it keeps a gap from the channel.
proc matched::level_y {row side level} {
    variable mos_strap_height
    variable mos_strap_pitch
    variable mos_strap_gap
    set sign [outward $side]
    if {[dict exists $row pads $side]} {
        lassign [dict get $row pads $side] y1 y2
        set base [expr {$side eq "top" ? $y1 : $y2}]
    } else {
        set base [expr {[channel_edge $row $side] + $sign * $mos_strap_gap}]
    }
    return [expr {$base + $sign * ($mos_strap_height / 2.0 + $level * $mos_strap_pitch)}]
}

# A metal2 strap at y from x1 to x2, widened to take a via at either end.
proc matched::strap {x1 x2 y} {
    variable mos_strap_height
    variable mos_strap_overhang
    variable via1_size
    set h [expr {$mos_strap_height / 2.0}]
    set o [expr {$via1_size / 2.0 + $mos_strap_overhang}]
    set rect [list [expr {$x1 - $o}] [expr {$y - $h}] [expr {$x2 + $o}] [expr {$y + $h}]]
    rect metal2 $rect
    return $rect
}

# A vertical metal1 line of the given width from y1 to y2 in either order.
proc matched::riser {x y1 y2 width} {
    if {$y1 == $y2} {
        return
    }
    set h [expr {$width / 2.0}]
    rect metal1 [list [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]]
}

# The span of a strap: the given {x1 x2}, or the items' own extent.
proc matched::span {xs span} {
    if {[llength $span] == 2} {
        return $span
    }
    return [list [lindex $xs 0] [lindex $xs end]]
}

# Joins the columns of a net by a metal2 strap at a level on a side and
# returns the strap.
proc matched::column_strap {row nets net side level {span {}}} {
    variable column_width
    set y [level_y $row $side $level]
    set xs [lmap i [indices $nets $net] {lindex [dict get $row columns] $i}]
    foreach x $xs {
        riser $x [channel_edge $row $side] $y $column_width
        via1_at $x $y
    }
    return [strap {*}[span $xs $span] $y]
}

# Joins the columns of a net by a metal2 strap across the middle of the
# channel and returns the strap.
proc matched::channel_strap {row nets net {span {}}} {
    lassign [dict get $row channel] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set xs [lmap i [indices $nets $net] {lindex [dict get $row columns] $i}]
    foreach x $xs {
        via1_at $x $y
    }
    return [strap {*}[span $xs $span] $y]
}

# Runs the columns of a net in metal1 from the channel's edge on a side to
# the line y.
proc matched::columns_to {row nets net side y} {
    variable column_width
    foreach i [indices $nets $net] {
        riser [lindex [dict get $row columns] $i] [channel_edge $row $side] $y $column_width
    }
}

# Joins the gates of a net, whose contacts are all on one side, by a metal2
# strap at a level and returns the strap.
proc matched::gate_strap {row gate_nets net level {span {}}} {
    variable via1_size
    set fingers [indices $gate_nets $net]
    set side [lindex [dict get $row sides] [lindex $fingers 0]]
    set y0 [level_y $row $side 0]
    set y [level_y $row $side $level]
    set xs [lmap i $fingers {lindex [dict get $row gates] $i}]
    foreach x $xs {
        riser $x $y0 $y $via1_size
        via1_at $x $y
    }
    return [strap {*}[span $xs $span] $y]
}

# Joins the contacts of neighbouring gates of one net by a metal1 bar over
# them and returns the bar.
proc matched::gate_bar {row gate_nets net} {
    set fingers [indices $gate_nets $net]
    set side [lindex [dict get $row sides] [lindex $fingers 0]]
    set xs [lmap i $fingers {lindex [dict get $row gates] $i}]
    set h [expr {[dict get $row pad_width] / 2.0}]
    lassign [dict get $row pads $side] y1 y2
    set bar [list [expr {[lindex $xs 0] - $h}] $y1 [expr {[lindex $xs end] + $h}] $y2]
    rect metal1 $bar
    return $bar
}

# Ties the gate of each end finger to its outer column in metal1.
proc matched::tie_dummies {row} {
    variable column_width
    set h [expr {$column_width / 2.0}]
    set last [expr {[llength [dict get $row gates]] - 1}]
    set end [expr {[llength [dict get $row columns]] - 1}]
    foreach finger [list 0 $last] column [list 0 $end] {
        set side [lindex [dict get $row sides] $finger]
        set gx [lindex [dict get $row gates] $finger]
        set cx [lindex [dict get $row columns] $column]
        lassign [dict get $row pads $side] py1 py2
        riser $cx [channel_edge $row $side] [expr {$side eq "top" ? $py2 : $py1}] $column_width
        rect metal1 [list [expr {min($cx - $h, $gx)}] $py1 [expr {max($cx + $h, $gx)}] $py2]
    }
}

# The ring's inner box round all that is drawn so far.
proc matched::ring_box {} {
    variable ring_clearance
    return [expand [cell_bbox] $ring_clearance]
}

proc matched::fill_well {outer} {
    variable nwell_overlap
    rect nwell [expand $outer $nwell_overlap]
}

proc matched::mid {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# PLACEMENT PATTERNS
# Units of two fingers about one drain, so that every end column is a source
# and both devices own the same drain diffusion.
proc matched::abba_units {caller fingers order} {
    if {$fingers % 4} {
        error "$caller: -fingers must be a multiple of 4 for ABBA (two units of two fingers per device), got $fingers"
    }
    switch -- $order {
        ABBA {set block {A B B A}}
        BAAB {set block {B A A B}}
        default {error "$caller: -order must be ABBA or BAAB, got '$order'"}
    }
    set units {}
    for {set k 0} {$k < $fingers / 4} {incr k} {
        lappend units {*}$block
    }
    return $units
}

# A mirror of units symmetric about the centre, with the reference units
# spread evenly over each half.
proc matched::mirror_units {reference output} {
    set half_r [expr {$reference / 2}]
    set half [expr {($reference + $output) / 2}]
    set left {}
    for {set i 0} {$i < $half} {incr i} {
        set before [expr {int(floor(double($i) * $half_r / $half + 0.5))}]
        set after [expr {int(floor(double($i + 1) * $half_r / $half + 0.5))}]
        lappend left [expr {$after > $before ? "R" : "O"}]
    }
    return [concat $left [lreverse $left]]
}

# Gate and column nets of a row of units with a dummy finger at each end,
# and the finger indices before which the diffusion is cut, as {gates
# columns breaks}. Each unit takes its source from source_of, and the row is
# cut wherever the source changes. A dummy has its gate and both columns on
# the source of its neighbour, so it carries no current and LVS drops it as
# a shorted device.
proc matched::unit_nets {units gate_of drain_of source_of} {
    set previous [dict get $source_of [lindex $units 0]]
    set gates [list $previous]
    set columns [list $previous $previous]
    set breaks {}
    set finger 1
    foreach unit $units {
        set source [dict get $source_of $unit]
        if {$source ne $previous} {
            lappend breaks $finger
            lappend columns $source
        }
        lappend gates [dict get $gate_of $unit] [dict get $gate_of $unit]
        lappend columns [dict get $drain_of $unit] $source
        set previous $source
        incr finger 2
    }
    lappend gates $previous
    lappend columns $previous
    return [list $gates $columns $breaks]
}

# A net name of the caller's for a port, which must differ from the cell's
# own nets.
proc matched::net_name {caller option value taken} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$caller: $option must be a plain net name, got '$value'"
    }
    if {$value in $taken} {
        error "$caller: $option $value is one of the cell's own nets ([join $taken {, }])"
    }
    return $value
}

# MATCHED PAIR
proc matched::device_pair {args} {
    variable build_dir
    variable ring_width
    set caller matched::device_pair
    set o [options $caller [list -name device_pair -type n -flavour regular -width 1.0 \
        -length 0.5 -fingers 4 -order ABBA -guard 1 -body "" -dir $build_dir] $args]
    set name [cell_name $caller [dict get $o -name]]
    set kind [mos_kind $caller [dict get $o -type] [dict get $o -flavour]]
    lassign [mos_size $caller [list $kind] [dict get $o -width] [dict get $o -length]] width length
    set fingers [whole $caller -fingers [dict get $o -fingers] 1]
    set units [abba_units $caller $fingers [dict get $o -order]]
    set guard [flag $caller -guard [dict get $o -guard]]
    set ring_type [expr {[dict get $kind type] eq "n" ? "p" : "n"}]
    set body [expr {$ring_type eq "p" ? "VSS" : "VDD"}]

    # A pMOS pair may have its nwell and ring on a net of its own, which the
    # caller joins to the common source or elsewhere.
    if {[dict get $o -body] ne ""} {
        if {[dict get $kind type] ne "p"} {
            error "$caller: -body names the nwell of a pMOS pair, and an nMOS pair's body is the substrate"
        }
        if {!$guard} {
            error "$caller: -body is the ring's port, so it needs -guard 1"
        }
        set body [net_name $caller -body [dict get $o -body] {DA DB GA GB S}]
    }

    lassign [unit_nets $units {A GA B GB} {A DA B DB} {A S B S}] gate_nets column_nets
    set sides [lmap net $gate_nets {expr {$net eq "GB" ? "bottom" : "top"}}]

    set previous [start_cell $caller $name]
    set row [mos_row $kind $width $length $sides 0 0]

    # STRAPS
    # A's gates and B's drains take the top, B's gates and A's drains the
    # bottom, at the same levels, and the four straps have one length, so
    # that the two drains see nearly the same wiring. The source strap runs
    # over the middle of the channel.
    set columns [dict get $row columns]
    set span [list [lindex $columns 1] [lindex $columns end-1]]
    set straps [dict create]
    dict set straps S [channel_strap $row $column_nets S]
    dict set straps GA [gate_strap $row $gate_nets GA 0 $span]
    dict set straps DB [column_strap $row $column_nets DB top 1 $span]
    dict set straps GB [gate_strap $row $gate_nets GB 0 $span]
    dict set straps DA [column_strap $row $column_nets DA bottom 1 $span]
    tie_dummies $row

    set ports {}
    foreach net {DA DB GA GB S} {
        lappend ports $net [list metal2 [dict get $straps $net]]
    }

    # RING
    # Without its ring the pair has no body port, and the caller's ring
    # takes the body.
    if {$guard} {
        set inner [ring_box]
        lassign $inner ix1 iy1 ix2 iy2
        set ring [draw_guard_ring $ring_type $inner $ring_width]
        if {$ring_type eq "n"} {
            fill_well [dict get $ring outer]
        }
        lappend ports $body [list metal1 [list $ix1 $iy2 $ix2 [expr {$iy2 + $ring_width}]]]
    }
    set result [finish_cell $name [dict get $o -dir] $ports $previous]
    return [dict merge $result [dict create units $units gates $gate_nets columns $column_nets]]
}

# CURRENT MIRROR
# An nfet_01v8 mirror in a p+ ring on VSS or a pfet_01v8 mirror in an n+ ring
# on VDD. With -output_source the output devices take their sources from a
# port of that name, so that a switch can sit between them and the rail,
# and the row is cut between reference and output units.
proc matched::current_mirror {args} {
    variable build_dir
    variable ring_width
    set caller matched::current_mirror
    set o [options $caller [list -name current_mirror -type n -width 2.0 -length 1.0 \
        -fingers 4 -ratio 1 -output_source "" -dir $build_dir] $args]
    set name [cell_name $caller [dict get $o -name]]
    set kind [mos_kind $caller [dict get $o -type] regular]
    lassign [mos_size $caller [list $kind] [dict get $o -width] [dict get $o -length]] width length
    set fingers [whole $caller -fingers [dict get $o -fingers] 1]
    if {$fingers % 4} {
        error "$caller: -fingers must be a multiple of 4, so that each half of the row holds whole units of the reference, got $fingers"
    }
    set ratio [whole $caller -ratio [dict get $o -ratio] 1]
    set units [mirror_units [expr {$fingers / 2}] [expr {$ratio * $fingers / 2}]]
    set rail [expr {[dict get $kind type] eq "n" ? "VSS" : "VDD"}]
    set ring_type [expr {[dict get $kind type] eq "n" ? "p" : "n"}]
    set output_source $rail
    if {[dict get $o -output_source] ne ""} {
        set output_source [net_name $caller -output_source [dict get $o -output_source] [list IREF IOUT $rail]]
    }

    lassign [unit_nets $units {R G O G} {R IREF O IOUT} [dict create R $rail O $output_source]] \
        gate_nets column_nets breaks

    set previous [start_cell $caller $name]
    set row [mos_row $kind $width $length [lrepeat [llength $gate_nets] top] 0 0 $breaks]

    # GATE AND DIODE
    # The reference drains rise straight into the gate bar.
    set bar [gate_bar $row $gate_nets G]
    columns_to $row $column_nets IREF top [lindex $bar 1]

    # OUTPUT
    set output [column_strap $row $column_nets IOUT bottom 0]
    set ports [list IREF [list metal1 $bar] IOUT [list metal2 $output]]
    if {$output_source ne $rail} {
        lappend ports $output_source [list metal2 [column_strap $row $column_nets $output_source bottom 1]]
    }

    # RING
    tie_dummies $row
    set inner [ring_box]
    lassign $inner ix1 iy1 ix2 iy2
    columns_to $row $column_nets $rail bottom $iy1
    set ring [draw_guard_ring $ring_type $inner $ring_width]
    if {$ring_type eq "n"} {
        fill_well [dict get $ring outer]
    }

    lappend ports $rail [list metal1 [list $ix1 [expr {$iy1 - $ring_width}] $ix2 $iy1]]
    set result [finish_cell $name [dict get $o -dir] $ports $previous]
    return [dict merge $result [dict create units $units gates $gate_nets columns $column_nets breaks $breaks]]
}

# TRANSMISSION GATE
# The nfet sits below with its gate contacts at the bottom and the pfet above
# with its gate contacts at the top, each in its own ring. A and B are joined
# across both rings in metal3.
proc matched::transmission_gate {args} {
    variable build_dir
    variable ring_width
    variable tg_ring_gap
    variable metal3_width
    variable ring_clearance
    variable mos_strap_overhang
    variable via1_size
    variable via2_landing
    set caller matched::transmission_gate
    set o [options $caller [list -name transmission_gate -flavour lvt -width 2.5 \
        -length 0.35 -fingers 4 -dir $build_dir] $args]
    set name [cell_name $caller [dict get $o -name]]
    set nkind [mos_kind $caller n [dict get $o -flavour]]
    set pkind [mos_kind $caller p [dict get $o -flavour]]
    lassign [mos_size $caller [list $nkind $pkind] [dict get $o -width] [dict get $o -length]] width length
    set fingers [whole $caller -fingers [dict get $o -fingers] 2]
    if {$fingers % 2} {
        error "$caller: -fingers must be even, so that A owns both end columns, got $fingers"
    }
    set gate_n [lrepeat $fingers EN]
    set gate_p [lrepeat $fingers ENB]
    set column_nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend column_nets [expr {$k % 2 ? "B" : "A"}]
    }

    set previous [start_cell $caller $name]

    # NFET
    set nrow [mos_row $nkind $width $length [lrepeat $fingers bottom] 0 0]
    set n_straps [dict create A [column_strap $nrow $column_nets A top 0] B [column_strap $nrow $column_nets B top 1]]
    set en_bar [gate_bar $nrow $gate_n EN]
    set n_top [lindex [dict get $n_straps B] 3]

    # PFET
    # The pfet's content starts as far above the nfet's as the two rings,
    # their clearances and the gap between them take.
    set p_bottom [expr {$n_top + 2 * ($ring_clearance + $ring_width) + $tg_ring_gap}]
    set depth [expr {$n_top - [lindex [dict get $nrow channel] 1]}]
    set prow [mos_row $pkind $width $length [lrepeat $fingers top] 0 [on_grid [expr {$p_bottom + $depth}]]]
    set p_straps [dict create A [column_strap $prow $column_nets A bottom 0] B [column_strap $prow $column_nets B bottom 1]]
    set enb_bar [gate_bar $prow $gate_p ENB]

    # A AND B ACROSS THE RINGS
    set links [dict create]
    foreach net {A B} end {0 end} sign {-1 1} {
        set n_strap [dict get $n_straps $net]
        set p_strap [dict get $p_straps $net]
        set x [expr {[lindex [dict get $nrow columns] $end] + $sign * ($via1_size / 2.0 + $mos_strap_overhang + $via2_landing)}]
        lassign [mid $n_strap] - yn
        lassign [mid $p_strap] - yp
        set h [expr {$via2_landing / 2.0}]
        foreach strap [list $n_strap $p_strap] y [list $yn $yp] {
            lassign $strap sx1 sy1 sx2 sy2
            rect metal2 [list [expr {min($sx1, $x - $h)}] $sy1 [expr {max($sx2, $x + $h)}] $sy2]
            via2_landing_at $x $y
        }
        set h [expr {$metal3_width / 2.0}]
        set link [list [expr {$x - $h}] $yn [expr {$x + $h}] $yp]
        rect metal3 $link
        dict set links $net $link
    }

    # RINGS
    set cut [expr {$n_top + $ring_clearance + $ring_width + $tg_ring_gap / 2.0}]
    lassign [paint_bbox [list -1000 -1000 1000 $cut]] nx1 ny1 nx2 ny2
    lassign [paint_bbox [list -1000 $cut 1000 1000]] px1 py1 px2 py2
    set x1 [expr {min($nx1, $px1) - $ring_clearance}]
    set x2 [expr {max($nx2, $px2) + $ring_clearance}]
    set n_ring [draw_guard_ring p [list $x1 [expr {$ny1 - $ring_clearance}] $x2 [expr {$n_top + $ring_clearance}]] $ring_width]
    set p_ring [draw_guard_ring n [list $x1 [expr {$p_bottom - $ring_clearance}] $x2 [expr {$py2 + $ring_clearance}]] $ring_width]
    fill_well [dict get $p_ring outer]

    lassign [dict get $n_ring outer] - oy1
    lassign [dict get $p_ring outer] - - - qy2
    set ports [list A [list metal3 [dict get $links A]] B [list metal3 [dict get $links B]] \
        EN [list metal1 $en_bar] ENB [list metal1 $enb_bar] \
        VDD [list metal1 [list $x1 [expr {$qy2 - $ring_width}] $x2 $qy2]] \
        VSS [list metal1 [list $x1 $oy1 $x2 [expr {$oy1 + $ring_width}]]]]
    return [finish_cell $name [dict get $o -dir] $ports $previous]
}
