lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched

namespace eval cny {
    variable dir build/mag
    variable length 0.15
    # CF is the finger length of the capacitor that stands in for MGD's
    # channel on VR. It was set on the extracted cell at tt, where 2 fingers
    # of 5.7 um add about 2.0 fF to VR with their spine and link.
    variable widths {
        MR 0.42 MRD 0.42 MRT 0.42
        MSY 3 MSYR 1.5 MSYG 1.5
        MG 2 MGD 1 MGT 1 MGDT 1
        MA 8 MADM 8 MAT 4
        MSM 0.42 MOV 3
        MPR 5.5 MPG 5.5 MPM 5
        INVN 0.5 INVP 1
        CF 5.7
    }
    variable counts {MPR 2 MPG 2 MPM 11}
    variable unit 4.5
    variable columns 25
    variable finger_width 0.14
    variable finger_space 0.14
    variable finger_clearance 1.0       ;# CF's field to other metal
    variable switch_contact 0.5         ;# share of S_Y's width under each contact column
    # The gap in the middle of the reset row keeps the tall columns of MPG
    # and MPR more than 8 um apart, where Magic stops coupling them.
    variable reset_gap 3.6
    variable inverter_gap 2.0
    # S_Y's neighbours' columns see each other across it, so a VSS wall stands
    # in a gap on either side.
    variable wall_gap 0.8
    variable wall_width 0.3
    # Magic couples shapes up to 8 um apart, so the buses keep that far from
    # the array's top plates.
    variable halo 8.5
    variable node_x 3.6                 ;# VG at -node_x, VR at +node_x
    variable control_pitch 0.7
    variable row_gap 1.5
    variable bus_width 1.6
    variable spine_width 3.1
    variable metal3_width 0.4
    variable vm_space 1.5               ;# VM's line to its neighbours
    variable via4_size 1.18
    variable stub 0.8
    variable metal3_space 0.3
    variable shield_space 0.7           ;# R_B's VSS shield to VR's line
    variable gate_drop 0.3
}

proc cny::width {device} {
    variable widths
    return [dict get $widths $device]
}

proc cny::count {device} {
    variable counts
    return [dict get $counts $device]
}

# ASSEMBLY
foreach {name target} {place place_result to_top to_top metal placed_metal line metal3_line connect connect_line} {
    interp alias {} cny::$name {} matched::$target
}

# Metal3 up to metal5 at one point, under a metal5 shape drawn apart.
proc cny::stack {x y} {
    variable via4_size
    set h [expr {$via4_size / 2.0}]
    matched::via3_at $x $y
    matched::rect metal4 [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    matched::rect via4 [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# Metal3 down to metal1 at one point.
proc cny::drop {x y} {
    matched::via2_landing_at $x $y
    matched::rect metal2 [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    matched::via1_at $x $y
}

# A via2 onto a metal2 strap at x, with the strap run on to cover it.
proc cny::tap {x rect} {
    lassign $rect x1 y1 x2 y2
    matched::rect metal2 [list [expr {min($x1, $x - 0.2)}] $y1 [expr {max($x2, $x + 0.2)}] $y2]
    set y [expr {($y1 + $y2) / 2.0}]
    matched::via2_landing_at $x $y
    return $y
}

proc cny::stub {x y} {
    variable metal3_width
    variable stub
    set h [expr {$metal3_width / 2.0}]
    set rect [list [expr {$x - $h}] [expr {$y - $stub / 2.0}] [expr {$x + $h}] [expr {$y + $stub / 2.0}]]
    matched::rect metal3 $rect
    return [list metal3 $rect]
}

# SWITCH CONTACTS
# S_Y's VR column keeps its contacts over the top of the channel and its VG
# column over the bottom, so that the two columns never face each other.
# With half the width each, the n+ strip left without contacts on either
# side feeds its half of the channel from one end, which adds about 100 Ohm
# in series (120 Ohm/sq, 0.29 um wide and 1.5 um long). VG leaves the top of
# its column in metal2 over the VSS wall, and its track stops at the wall.
proc cny::stagger_switch {row wall_x} {
    variable dir
    variable length
    variable switch_contact
    set w [width MSY]
    set finger [matched::finger_geometry [matched::mos_kind cny n regular] $w $length bottom]
    set pitch [dict get $finger pitch]
    lassign [matched::mid [lindex [dict get $row straps SY_EN] 0]] x
    set reach [matched::on_grid [expr {$w * $switch_contact}]]
    set track [dict get $row levels above,VG]
    set enclosure 0.08                  ;# li.5
    set contact [expr {$matched::contact_width / 2.0}]
    set column [expr {$matched::column_width / 2.0}]
    set vr [expr {$x + $pitch / 2.0}]
    set vg [expr {$x - $pitch / 2.0}]
    set wall [expr {$x - $wall_x}]
    set h [expr {$matched::via1_size / 2.0}]
    set v [expr {$matched::via1_landing / 2.0}]

    load [dict get $row cell] -silent

    # VR column
    set start [expr {$w - $reach}]
    matched::box_um [list [expr {$vr - $column - 0.005}] -0.1 [expr {$vr + $column + 0.005}] [expr {$start + $enclosure}]]
    foreach layer {ndiffc viali locali metal1} {
        erase $layer
    }
    matched::rect ndiff [list [expr {$vr - $contact}] 0.0 [expr {$vr + $contact}] [expr {$start + $enclosure}]]
    matched::rect locali [list [expr {$vr - $contact}] $start [expr {$vr + $contact}] [expr {$start + $enclosure}]]
    matched::rect metal1 [list [expr {$vr - $column}] $start [expr {$vr + $column}] [expr {$start + $enclosure}]]

    # VG column
    matched::box_um [list [expr {$vg - $column - 0.005}] [expr {$reach - $enclosure}] [expr {$vg + $column + 0.005}] [expr {$w + 0.1}]]
    foreach layer {ndiffc viali locali metal1} {
        erase $layer
    }
    matched::box_um [list [expr {$vg - 0.2}] $w [expr {$vg + 0.2}] [expr {$track + 0.2}]]
    foreach layer {locali metal1 via1} {
        erase $layer
    }
    matched::box_um [list [expr {$wall + $h}] [expr {$track - 0.2}] [expr {$vg + 0.2}] [expr {$track + 0.2}]]
    erase metal2
    matched::rect ndiff [list [expr {$vg - $contact}] [expr {$reach - $enclosure}] [expr {$vg + $contact}] $w]
    matched::rect locali [list [expr {$vg - $contact}] [expr {$reach - $enclosure}] [expr {$vg + $contact}] $reach]
    matched::rect metal1 [list [expr {$vg - $column}] [expr {$reach - $enclosure}] [expr {$vg + $column}] $reach]

    # VG riser
    set y [expr {$reach - $v}]
    matched::via1_at $vg $y
    matched::rect metal2 [list [expr {$wall - $h}] [expr {$y - $v}] [expr {$vg + $h}] [expr {$y + $v}]]
    matched::rect metal2 [list [expr {$wall - $h}] [expr {$y - $v}] [expr {$wall + $h}] $track]

    set here [pwd]
    cd $dir
    try {
        save [dict get $row cell]
    } finally {
        cd $here
    }
    return $x
}

# GATE CONTACTS
# MR's gate contact sits 0.2 um below its drain column on VR and swings with
# R_B. It is moved down by gate_drop on a longer poly neck, and so is that of
# MRT, its twin on VG's side.
proc cny::lower_gates {row xs} {
    variable dir
    variable gate_drop
    set layers {poly locali metal1 polycont viali}

    load [dict get $row cell] -silent
    foreach x $xs {
        lassign [matched::paint_bbox [list [expr {$x - 0.2}] -1.0 [expr {$x + 0.2}] 0.0] polycont] - y1 - y2
        set area [list [expr {$x - 0.2}] [expr {$y1 - 0.085}] [expr {$x + 0.2}] [expr {$y2 + 0.085}]]
        lassign [matched::paint_bbox [list [expr {$x - 0.2}] [lindex $area 3] [expr {$x + 0.2}] 0.0] poly] neck_x1 - neck_x2 -
        set shapes {}
        foreach layer $layers {
            dict set shapes $layer [matched::shift [matched::paint_bbox $area $layer] 0.0 [expr {-$gate_drop}]]
        }
        matched::box_um [matched::shift $area 0.0 [expr {-$gate_drop}]]
        foreach layer $layers {
            erase $layer
        }
        matched::box_um $area
        foreach layer $layers {
            erase $layer
        }
        dict for {layer rect} $shapes {
            matched::rect $layer $rect
        }
        matched::rect poly [list $neck_x1 [lindex [dict get $shapes poly] 3] $neck_x2 [lindex $area 3]]
    }

    set here [pwd]
    cd $dir
    try {
        save [dict get $row cell]
    } finally {
        cd $here
    }
}

# ROWS
proc cny::rows {} {
    variable dir
    variable length
    variable wall_gap
    variable reset_gap
    variable inverter_gap
    set L $length

    # A gap of one device keeps a row's middle on the axis where one side
    # holds a device fewer.
    set finger [matched::finger_geometry [matched::mos_kind cny n regular] 1 $L bottom]
    set half [expr {[dict get $finger pitch] / 2.0 + 0.145}]   ;# as device_row spaces devices
    set slot [expr {2 * $half + $matched::row_diffusion_space}]
    set wall_x [expr {$half + ($matched::row_diffusion_space + $wall_gap) / 2.0}]

    set devices {}
    for {set k 0} {$k < [count MPG]} {incr k} {
        lappend devices [list [width MPG] $L VDDA VG VG]
    }
    lappend devices [list gap $slot] [list [width MRT] $L VDDA VG VG] [list gap $reset_gap] \
        [list [width MR] $L R_B VREF VR] [list [width MRD] $L VDDA VR VREF]
    for {set k 0} {$k < [count MPR]} {incr k} {
        lappend devices [list [width MPR] $L VDDA VR VR]
    }
    set reset [matched::device_row -name cny_reset -type p -rail VREF -join 0 -dir $dir -devices $devices \
        -above {{VG VR} VREF} -below {{R_B narrow} VDDA}]
    # R_B's track is the nearer one, so that VDDA's track shields it from
    # VR's track in the transfer row below.
    lassign [matched::mid [lindex [dict get $reset straps R_B] 0]] x
    lassign [dict get $reset inner] x1 - x2 -
    lower_gates $reset [list $x [expr {$x1 + $x2 - $x}]]

    set transfer [matched::device_row -name cny_transfer -type n -rail VSS -join 0 -dir $dir -devices [list \
        [list [width MA] $L A_EN VG VM] \
        [list [width MADM] $L AB VM VM] \
        [list gap [expr {$wall_gap + $slot}]] \
        [list [width MAT] $L VSS VR VR]] \
        -above {{VG VR} {VM narrow}} -below {{AB narrow} {A_EN narrow} VSS}]

    set switch [matched::device_row -name cny_switch -type n -rail VSS -join 0 -dir $dir -devices [list \
        [list [width MG] $L G_EN VSS VG] \
        [list [width MGD] $L GB VG VG] \
        [list [width MSYG] $L SYB VG VG] \
        [list gap $wall_gap] \
        [list [width MSY] $L SY_EN VG VR] \
        [list gap $wall_gap] \
        [list [width MSYR] $L SYB VR VR] \
        [list [width MGDT] $L VSS VR VR] \
        [list [width MGT] $L VSS VR VR]] \
        -above {{VG narrow} {VR narrow} VSS} -below {{SY_EN narrow} SYB {GB narrow} {G_EN narrow} VSS}]
    set axis [stagger_switch $switch $wall_x]
    lassign [dict get $switch inner] x1 - x2 -
    if {abs($axis - ($x1 + $x2) / 2.0) > 0.001} {
        error "cny: S_Y at x = $axis is off the middle of its row"
    }

    # MOV and MSM stand at the VM end of the inverter rows, apart from the
    # inverters, so that A's controls pass down between them. Only the
    # supplies, G_EN and MOV's gate run over both.
    set inverter_p [matched::device_row -name cny_inverter_p -type p -rail VDDA -join 0 -dir $dir -devices [list \
        [list [width MOV] $L GB VM VM] \
        [list gap $inverter_gap] \
        [list [width INVP] $L A_EN VDDA AB] \
        [list [width INVP] $L G_EN VDDA GB] \
        [list [width INVP] $L SY_EN VDDA SYB]] \
        -above {{VM narrow} VDDA {AB narrow} {GB narrow} {SYB narrow}} \
        -below {{A_EN narrow} {G_EN narrow} {SY_EN narrow} GB}]
    set inverter_n [matched::device_row -name cny_inverter_n -type n -rail VSS -join 0 -dir $dir -devices [list \
        [list [width MSM] $L G_EN VM VSS] \
        [list gap $inverter_gap] \
        [list [width INVN] $L A_EN VSS AB] \
        [list [width INVN] $L G_EN VSS GB] \
        [list [width INVN] $L SY_EN VSS SYB]] \
        -above {{VM narrow} VSS {AB narrow} {GB narrow} {SYB narrow}} \
        -below {{A_EN narrow} G_EN {SY_EN narrow}}]

    set devices {}
    for {set k 0} {$k < [count MPM]} {incr k} {
        lappend devices [list [width MPM] $L VDDA VM VM]
    }
    set linear [matched::device_row -name cny_linear -type p -rail VREF -join 0 -dir $dir -devices $devices \
        -above VM -below VDDA]

    # The middle of the gap between MOV or MSM and the inverters, from the
    # first device's axis, which device_row puts at x = 0.
    set inverter_split [expr {$half + ($matched::row_diffusion_space + $inverter_gap) / 2.0}]
    return [dict create reset $reset transfer $transfer switch $switch inverter_p $inverter_p \
        inverter_n $inverter_n linear $linear wall_x $wall_x inverter_split $inverter_split]
}

proc cny::build {} {
    variable dir
    variable unit
    variable columns
    variable halo
    variable node_x
    variable control_pitch
    variable row_gap
    variable bus_width
    variable spine_width
    variable via4_size
    variable wall_width
    variable finger_width
    variable finger_space
    variable finger_clearance
    variable vm_space
    variable metal3_width
    variable metal3_space
    variable shield_space
    variable stub

    # SUBCELLS
    set array [matched::plate_array -name cny_array -width $unit -length $unit -dir $dir -map [list \
        [string repeat R $columns] [string repeat G $columns] [string repeat G $columns] [string repeat R $columns]]]
    set rows [rows]
    dict with rows {}
    set finger [matched::finger_cap -name cny_finger -fingers 2 -length [width CF] \
        -width $finger_width -space $finger_space -dir $dir]

    set previous [matched::start_cell cny::build cny]

    # PLACEMENT
    # The array is centred on x = 0 with its lower edge at y = 0, and the
    # rows are stacked below it. The rows of VR and VG are centred on their
    # middles, and the inverter rows put the gap after MOV and MSM under A's
    # controls.
    lassign [dict get $array bbox] ax1 ay1 ax2 ay2
    set array [place $array [matched::on_grid [expr {-($ax1 + $ax2) / 2.0}]] [matched::on_grid [expr {-$ay1}]]]
    lassign [lindex [metal $array {port G}] 1] - gy1 - -
    set bus_y [matched::on_grid [expr {$gy1 - $halo - $bus_width / 2.0}]]

    lassign [dict get $switch outer] sx1 - sx2 -
    set side_x [expr {-($sx2 - $sx1) / 2.0 - 0.8}]
    set control_x [dict create SYB 0.0 SY_EN [expr {-$control_pitch}] GB [expr {-2 * $control_pitch}] \
        G_EN [expr {-3 * $control_pitch}] AB $side_x A_EN [expr {$side_x - $control_pitch}]]
    set inverter_dx [expr {([dict get $control_x AB] + [dict get $control_x A_EN]) / 2.0 - $inverter_split}]

    set y [expr {$bus_y - $bus_width / 2.0 - $row_gap}]
    foreach key {reset transfer switch inverter_p inverter_n} shift [list {} {} {} $inverter_dx $inverter_dx] {
        set result [set $key]
        lassign [dict get $result bbox] x1 y1 x2 y2
        lassign [dict get $result inner] ix1 - ix2 -
        if {$shift eq ""} {
            set dx [matched::on_grid [expr {-($ix1 + $ix2) / 2.0}]]
        } else {
            set dx [matched::on_grid $shift]
        }
        set dy [matched::on_grid [expr {$y - $y2}]]
        set $key [place $result $dx $dy]
        set y [expr {$dy + $y1 - $row_gap}]
    }
    set bottom [expr {$y + $row_gap - 1.0}]
    set outer 0.0
    foreach key {reset transfer switch} {
        lassign [to_top [set $key] [dict get [set $key] outer]] x1 - x2 -
        set outer [expr {max($outer, -$x1, $x2)}]
    }

    # CF stands beside the transfer row, right of VR's line.
    lassign [to_top $transfer [dict get $transfer outer]] - ty1 tx2 ty2
    lassign [dict get $finger bbox] fx1 fy1 fx2 fy2
    set finger_x [matched::on_grid [expr {max($tx2, $node_x + 0.2) + $finger_clearance - $fx1}]]
    set finger_y [matched::on_grid [expr {($ty1 + $ty2 - $fy1 - $fy2) / 2.0}]]
    set finger [place $finger $finger_x $finger_y]
    set finger_right [expr {$finger_x + $fx2}]

    # The supplies run outside the rows, VDDA and VSS on the right, with VSS
    # mirrored on the left beyond A's controls. VM's line stands off beyond
    # that VSS line, which shields it from A_EN, and VREF runs outermost.
    set x_vdd [expr {max($outer + 0.8, $finger_right + $finger_clearance + 0.2)}]
    set x_vss [expr {max($x_vdd + 0.8, -[dict get $control_x A_EN] + $control_pitch)}]
    set x_vm [expr {-$x_vss - $vm_space}]
    set x_vref [expr {$x_vm - $vm_space}]

    # The MPM row stands left of VREF's line, level with the top of the
    # inverters, with its ring under that line. Its gates take VDDA from a
    # line of their own on the far side.
    lassign [dict get $linear bbox] - - - ly2
    lassign [dict get $linear outer] - - lx2 -
    lassign [to_top $inverter_p [dict get $inverter_p bbox]] - - - iy2
    set linear [place $linear [matched::on_grid [expr {$x_vref + 0.3 - $lx2}]] [matched::on_grid [expr {$iy2 - $ly2}]]]
    set x_vdd_linear [expr {[lindex [to_top $linear [dict get $linear bbox]] 0] - 0.8}]

    # WALLS
    # VSS walls in metal1 join the rings across the rows, one on either side
    # of S_Y and one between A's dummy on VM and A's twin.
    foreach row [list $switch $switch $transfer] x [list -$wall_x $wall_x 0.0] {
        lassign [to_top $row [dict get $row inner]] - wy1 - wy2
        matched::rect metal1 [list [expr {$x - $wall_width / 2.0}] $wy1 [expr {$x + $wall_width / 2.0}] $wy2]
    }

    # NODES
    # VG and VR come down from their spines in metal5 and run to mirrored
    # lines at -node_x and node_x, with a VSS line on the axis between them
    # from the array's bottom plates to the switch row.
    set h [expr {$bus_width / 2.0}]
    set s [expr {$spine_width / 2.0}]
    set v [expr {$via4_size / 2.0}]
    foreach sign {-1 1} net {VG VR} port {G R} {
        lassign [lindex [metal $array [list port $port]] 1] px1 py1 px2 -
        set px [expr {($px1 + $px2) / 2.0}]
        set vy [expr {$py1 + 0.2 + $v}]
        foreach dx [list [expr {-$v - 0.21}] [expr {$v + 0.21}]] {
            matched::rect via4 [list [expr {$px + $dx - $v}] [expr {$vy - $v}] [expr {$px + $dx + $v}] [expr {$vy + $v}]]
        }
        matched::rect metal5 [list [expr {$px - $s}] [expr {$bus_y - $h}] [expr {$px + $s}] [expr {$vy + $v + 0.16}]]
        set x [expr {$sign * $node_x}]
        matched::rect metal5 [list [expr {min($px, $x) - $h}] [expr {$bus_y - $h}] [expr {max($px, $x) + $h}] [expr {$bus_y + $h}]]
        stack $x $bus_y
        connect $x [list $reset [list track above $net] $transfer [list track above $net] \
            $switch [list track above $net]] [list [expr {$bus_y + 0.2}]]
    }
    stack 0.0 $bus_y
    matched::rect metal5 [list -$h [expr {$bus_y - $h}] $h [expr {$bus_y + 2.6 - $h}]]
    connect 0.0 [list $array {port BOTTOM} $transfer {track below VSS} $switch {track above VSS}]

    # VM
    # VM rises from its track in the transfer row to the gap above it, where
    # it turns left in metal2 across VG's line to its own line, which runs
    # down beside the rows to the inverters and the MPM row.
    set vm_rect [lindex [metal $transfer {track above VM}] 1]
    lassign [matched::mid $vm_rect] x_tap
    set vm_gap [expr {$ty2 + $row_gap / 2.0}]
    connect $x_tap [list $transfer {track above VM}] [list $vm_gap]
    matched::via2_landing_at $x_tap $vm_gap
    matched::via2_landing_at $x_vm $vm_gap
    matched::rect metal2 [list [expr {$x_vm - 0.2}] [expr {$vm_gap - 0.16}] [expr {$x_tap + 0.2}] [expr {$vm_gap + 0.16}]]
    connect $x_vm [list $inverter_p {track above VM} $inverter_n {track above VM} $linear {track above VM}] \
        [list $vm_gap]

    # R_B
    # VR's line faces R_B's metal across the reset row, so a VSS shield in
    # metal3 stands between them. It runs from below R_B's port to the top of
    # MR's channel and turns back to VSS's line on the axis, and VG's side
    # has its mirror image.
    set shield_x [expr {$node_x - $metal3_width - $shield_space}]
    set rb_x [expr {$shield_x - $metal3_width - $metal3_space}]
    set rb_y [tap $rb_x [lindex [metal $reset {track below R_B}] 1]]
    set arm_y [expr {$rb_y - $stub / 2.0 - $metal3_space - $metal3_width / 2.0}]
    set half [expr {$metal3_width / 2.0}]
    lassign [dict get $reset offset] - reset_y
    foreach sign {-1 1} {
        set x [expr {$sign * $shield_x}]
        line $x [expr {$arm_y - $half}] [expr {$reset_y + [width MR]}]
        matched::rect metal3 [list [expr {min($x, 0.0)}] [expr {$arm_y - $half}] [expr {max($x, 0.0)}] [expr {$arm_y + $half}]]
    }

    # CF
    lassign [lindex [metal $finger {port A}] 1] fx1 fy1 - fy2
    set y [expr {($fy1 + $fy2) / 2.0}]
    matched::via2_landing_at $node_x $y
    matched::rect metal2 [list [expr {$node_x - 0.2}] [expr {$y - 0.16}] [expr {$fx1 + 0.1}] [expr {$y + 0.16}]]
    lassign [lindex [metal $finger {port B}] 1] - fy1 fx2 fy2
    set finger_vss [expr {($fy1 + $fy2) / 2.0}]
    matched::rect metal2 [list [expr {$fx2 - 0.1}] [expr {$finger_vss - 0.16}] [expr {$x_vss + 0.2}] [expr {$finger_vss + 0.16}]]
    matched::via2_landing_at $x_vss $finger_vss

    # CONTROLS
    # Each control and its complement run down to both inverter rows, those
    # of A beside the switch row, and the controls go on to the lower edge
    # of the inverters.
    foreach net {A_EN AB G_EN GB SY_EN SYB} {
        set x [dict get $control_x $net]
        set row [expr {$net in {A_EN AB} ? $transfer : $switch}]
        set targets [list $row [list track below $net]]
        if {$net in {A_EN G_EN SY_EN}} {
            lappend targets $inverter_p [list track below $net] $inverter_n [list track below $net]
            connect $x $targets [list $bottom]
        } else {
            lappend targets $inverter_p [list track above $net] $inverter_n [list track above $net]
            if {$net eq "GB"} {
                lappend targets $inverter_p {track below GB}
            }
            connect $x $targets
        }
    }

    # SUPPLIES
    connect $x_vdd [list $reset {track below VDDA} $inverter_p {track above VDDA}]
    connect $x_vdd_linear [list $reset {track below VDDA} $linear {track below VDDA}]
    foreach sign {-1 1} span [list [list $bottom] [list $finger_vss]] {
        connect [expr {$sign * $x_vss}] [list $transfer {track below VSS} $switch {track above VSS} \
            $switch {track below VSS} $inverter_n {track above VSS}] $span
    }
    lassign [to_top $linear [dict get $linear inner]] - ry1 - ry2
    set ring_y [matched::on_grid [expr {($ry1 + $ry2) / 2.0}]]
    connect $x_vref [list $reset {track above VREF}] [list $ring_y]
    drop $x_vref $ring_y

    # PORTS
    set ports {}
    foreach net {VR VG} sign {1 -1} {
        lappend ports $net [stub [expr {$sign * $node_x}] [expr {$bus_y - $h - 0.6}]]
    }
    lappend ports VM [stub $x_tap [expr {$vm_gap - 0.2}]]
    lappend ports R_B [stub $rb_x $rb_y]
    foreach net {G_EN SY_EN A_EN} {
        lappend ports $net [stub [dict get $control_x $net] [expr {$bottom + 0.4}]]
    }
    lassign [lindex [metal $reset {track above VREF}] 1] - y1 - y2
    lappend ports VREF [stub $x_vref [expr {($y1 + $y2) / 2.0}]]
    lassign [lindex [metal $inverter_p {track above VDDA}] 1] - y1 - y2
    lappend ports VDDA [stub $x_vdd [expr {($y1 + $y2) / 2.0}]]
    lassign [lindex [metal $inverter_n {track above VSS}] 1] - y1 - y2
    lappend ports VSS [stub -$x_vss [expr {($y1 + $y2) / 2.0}]]
    return [matched::finish_cell cny $dir $ports $previous]
}

cny::build
