namespace eval matched {
    variable row_diffusion_space 0.3
    variable row_track_pitch 0.52
    variable row_track_height 0.32
    variable row_track_gap 0.4
    variable row_ring_gap 0.4
    variable row_join_pad 0.4
    variable row_join_width 0.4
}

# DEVICE ROW
# A row of single-finger devices, each on its own diffusion, in a guard ring
# on the rail (VSS or VDD unless -rail names another net). Every entry of
# -devices is {W L GATE LEFT RIGHT}, or {gap D} for more space between
# neighbours. A device's gate contact sits below its channel and its gate
# goes to a metal2 track below the row, while its two columns go to tracks
# above. -above and -below list the track levels, nearest first. A level of
# one net runs the ring's full width. A level of two nets gives the first
# the left half and the second the right half, each over its terminals
# only, so that a mirrored pair of nets shares a level. A level {NET narrow}
# spans only the net's terminals. With -join 1, a net that has tracks on
# both sides is joined in metal3 at the row's left or right end, whichever
# its terminals lie nearer on average.
proc matched::device_row {args} {
    variable build_dir
    set caller matched::device_row
    set o [options $caller [list -name device_row -type n -devices {} -above {} -below {} \
        -rail "" -join 1 -dir $build_dir] $args]
    set name [cell_name $caller [dict get $o -name]]
    set kind [mos_kind $caller [dict get $o -type] regular]
    set ring_type [expr {[dict get $kind type] eq "n" ? "p" : "n"}]
    set rail [expr {$ring_type eq "p" ? "VSS" : "VDD"}]
    if {[dict get $o -rail] ne ""} {
        set rail [net_name $caller -rail [dict get $o -rail] {}]
    }
    set join [flag $caller -join [dict get $o -join]]
    set devices [row_devices $caller $kind [dict get $o -devices]]
    set levels [dict create above [row_levels $caller -above [dict get $o -above]] \
        below [row_levels $caller -below [dict get $o -below]]]
    row_tracks $caller $devices $levels

    set previous [start_cell $caller $name]
    try {
        set result [draw_device_row $caller $name $kind $ring_type $rail $join $devices $levels [dict get $o -dir]]
    } on error {message options} {
        if {$previous ni {"" "(UNNAMED)"}} {
            load $previous -silent
        }
        cellname delete $name
        return -options $options $message
    }
    return [dict merge [finish_cell $name [dict get $o -dir] [dict get $result ports] $previous] [dict remove $result ports]]
}

# Every terminal has a track on its side, and every track a terminal.
proc matched::row_tracks {caller devices levels} {
    set terminals [dict create above {} below {}]
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} continue
        lassign $device - - gate left right
        dict lappend terminals below $gate
        dict lappend terminals above $left $right
    }
    foreach side {above below} {
        set tracks [lsearch -all -inline -not -exact [concat {*}[dict get $levels $side]] narrow]
        foreach net [dict get $terminals $side] {
            if {$net ni $tracks} {
                error "$caller: net $net has no track $side the row"
            }
        }
        foreach net $tracks {
            if {$net ni [dict get $terminals $side]} {
                error "$caller: net $net has a track $side the row but no terminal there"
            }
        }
    }
}

proc matched::draw_device_row {caller name kind ring_type rail join devices levels dir} {
    variable row_diffusion_space
    variable row_track_pitch
    variable row_track_height
    variable row_track_gap
    variable row_ring_gap
    variable row_join_pad
    variable row_join_width
    variable column_width
    variable via1_size
    variable ring_width

    # DEVICES
    set x 0.0
    set terminals {}
    set top 0.0
    set bottom 0.0
    set first 1
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set x [expr {$x + [lindex $device 1]}]
            continue
        }
        lassign $device width length gate left right
        set finger [finger_geometry $kind $width $length bottom]
        set pitch [dict get $finger pitch]
        set half [expr {$pitch / 2.0 + 0.145}]
        if {!$first} {
            set x [on_grid [expr {$x + $half}]]
        }
        set first 0
        lassign [dict get $finger channel] cy1 cy2
        place_cell [dict get $finger cell] [expr {$x - [dict get $finger centre]}] [expr {-$cy1}]
        lassign [dict get $finger pads] py1
        set py1 [expr {$py1 - $cy1}]
        set channel_top [expr {$cy2 - $cy1}]
        lappend terminals [list $gate below $x $py1]
        lappend terminals [list $left above [expr {$x - $pitch / 2.0}] $channel_top]
        lappend terminals [list $right above [expr {$x + $pitch / 2.0}] $channel_top]
        set top [expr {max($top, $channel_top)}]
        set bottom [expr {min($bottom, $py1)}]
        set x [expr {$x + $half + $row_diffusion_space}]
    }

    # TRACKS
    lassign [cell_bbox] bx1 - bx2 -
    set inner_x1 [expr {$bx1 - $row_ring_gap}]
    set inner_x2 [expr {$bx2 + $row_ring_gap}]
    set level_y [dict create]
    set level_nets [dict create]
    foreach side {above below} {
        set k 0
        foreach level [dict get $levels $side] {
            if {$side eq "above"} {
                set y [expr {$top + $row_track_gap + $row_track_height / 2.0 + $k * $row_track_pitch}]
            } else {
                set y [expr {$bottom - $row_track_gap - $row_track_height / 2.0 - $k * $row_track_pitch}]
            }
            foreach net [lsearch -all -inline -not -exact $level narrow] {
                dict set level_y $side,$net $y
            }
            dict set level_nets $side,$k $level
            incr k
        }
    }
    set ends [dict create]
    foreach terminal $terminals {
        lassign $terminal net side tx ty
        set y [dict get $level_y $side,$net]
        riser $tx $ty $y [expr {$side eq "above" ? $column_width : $via1_size}]
        via1_at $tx $y
        dict lappend ends $side,$net $tx
        dict lappend ends $net $tx
    }

    # Tracks of the rail run on over the ring, to meet it there.
    set straps [dict create]
    set h [expr {$row_track_height / 2.0}]
    set reach [expr {$via1_size / 2.0}]
    set middle [expr {($inner_x1 + $inner_x2) / 2.0}]
    dict for {key level} $level_nets {
        lassign [split $key ,] side
        if {[llength $level] == 1} {
            set net [lindex $level 0]
            set over [expr {$net eq $rail ? $ring_width : 0.0}]
            set spans [list [list $net [expr {$inner_x1 - $over}] [expr {$inner_x2 + $over}]]]
        } else {
            set spans {}
            foreach net [lsearch -all -inline -not -exact $level narrow] {
                set xs [dict get $ends $side,$net]
                lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {[tcl::mathfunc::max {*}$xs] + $reach}]]
            }
            if {[llength $spans] == 2 && ([lindex $spans 0 2] > $middle - 0.2 || [lindex $spans 1 1] < $middle + 0.2)} {
                error "$caller: the terminals of [lindex $level 0] and [lindex $level 1] $side the row cross the middle"
            }
        }
        foreach span $spans {
            lassign $span net x1 x2
            set y [dict get $level_y $side,$net]
            set strap [list $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]]
            rect metal2 $strap
            dict lappend straps $net $strap
        }
    }

    # JOINS
    # Each join runs in metal3 just inside the ring, beside the devices,
    # and further joins on one end step inward.
    set count [dict create left 0 right 0]
    foreach net [dict keys $straps] {
        if {!$join || ![dict exists $level_y above,$net] || ![dict exists $level_y below,$net]} continue
        set xs [dict get $ends $net]
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set end [expr {$mean < $middle ? "left" : "right"}]
        set step [expr {[dict get $count $end] * ($row_join_pad + 0.4)}]
        dict incr count $end
        if {$end eq "left"} {
            set jx [expr {$inner_x1 + $row_join_pad / 2.0 + $step}]
        } else {
            set jx [expr {$inner_x2 - $row_join_pad / 2.0 - $step}]
        }
        set ya [dict get $level_y above,$net]
        set yb [dict get $level_y below,$net]
        foreach strap [dict get $straps $net] {
            lassign $strap sx1 sy1 sx2 sy2
            if {$jx - $row_join_pad / 2.0 < $sx1 || $jx + $row_join_pad / 2.0 > $sx2} {
                rect metal2 [list [expr {min($sx1, $jx - $row_join_pad / 2.0)}] $sy1 [expr {max($sx2, $jx + $row_join_pad / 2.0)}] $sy2]
            }
        }
        via2_landing_at $jx $ya
        via2_landing_at $jx $yb
        set w [expr {$row_join_width / 2.0}]
        rect metal3 [list [expr {$jx - $w}] $yb [expr {$jx + $w}] $ya]
    }

    # RING
    lassign [cell_bbox] - by1 - by2
    set inner [list $inner_x1 [expr {$by1 - $row_ring_gap}] $inner_x2 [expr {$by2 + $row_ring_gap}]]
    set ring [guard_ring -name ${name}_ring -type $ring_type -box $inner -net $rail -dir $dir]
    box values 0 0 0 0
    getcell ${name}_ring child 0 0
    if {$ring_type eq "n"} {
        rect nwell [expand $inner 0.1]
    }
    if {[dict exists $straps $rail]} {
        foreach strap [dict get $straps $rail] {
            lassign [mid $strap] - y
            foreach rx [list [expr {$inner_x1 - $ring_width / 2.0}] [expr {$inner_x2 + $ring_width / 2.0}]] {
                via1_at $rx $y
            }
        }
    }

    set ports {}
    dict for {net list} $straps {
        lappend ports $net [list metal2 [lindex $list 0]]
    }
    if {![dict exists $straps $rail]} {
        lassign [dict get $ring outer] - oy1
        set side [list $inner_x1 $oy1 $inner_x2 [lindex $inner 1]]
        rect metal1 $side
        lappend ports $rail [list metal1 $side]
    }
    return [dict create ports $ports levels $level_y straps $straps inner $inner outer [dict get $ring outer]]
}

# The entries of -devices, checked.
proc matched::row_devices {caller kind devices} {
    variable mos_least_width
    if {[llength $devices] == 0} {
        error "$caller: -devices is empty"
    }
    set checked {}
    set count 0
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            if {[llength $device] != 2} {
                error "$caller: a gap is {gap D}, got {$device}"
            }
            lappend checked [list gap [length $caller "a gap" [lindex $device 1]]]
            continue
        }
        if {[llength $device] != 5} {
            error "$caller: a device is {W L GATE LEFT RIGHT}, got {$device}"
        }
        lassign $device width length gate left right
        set width [length $caller "a device's width" $width $mos_least_width]
        set length [length $caller "a device's length" $length [dict get $kind least]]
        foreach value [list $width $length] {
            if {[iu $value] % 2} {
                error "$caller: a device's width and length must be multiples of 0.01 um, got {$device}"
            }
        }
        foreach net [list $gate $left $right] {
            net_name $caller "a device's net" $net {}
        }
        lappend checked [list $width $length $gate $left $right]
        incr count
    }
    if {$count == 0} {
        error "$caller: -devices holds gaps only"
    }
    return $checked
}

# The levels of -above or -below, checked.
proc matched::row_levels {caller option levels} {
    set seen {}
    foreach level $levels {
        set nets [lsearch -all -inline -not -exact $level narrow]
        set narrow [expr {[llength $nets] != [llength $level]}]
        if {[llength $nets] < 1 || [llength $nets] > 2 || ($narrow && ([llength $nets] != 1 || [lindex $level 1] ne "narrow"))} {
            error "$caller: a level of $option is NET, {NET narrow} or {LEFT RIGHT}, got {$level}"
        }
        foreach net $nets {
            net_name $caller $option $net {}
            if {$net in $seen} {
                error "$caller: $option gives net $net two levels"
            }
            lappend seen $net
        }
    }
    return $levels
}
