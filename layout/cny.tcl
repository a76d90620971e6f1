lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched

namespace eval cny {
    variable dir build/mag
    variable length 0.15
    variable widths {
        MR 0.42 MRD 0.42 MRT 0.42
        MSY 4 MSYR 2 MSYG 2
        MG 2 MGD 1 MGT 1 MGDT 1
        MA 8 MADG 6.8 MADM 1.2 MAT 4 MADT 6.8
        MPR 5 MPG 5
        INVN 0.5 INVP 1
    }
    variable compensation 8             ;# MPR and MPG devices on each node
    variable unit 4.5
    variable columns 25
    # S_Y keeps its diffusion contacts over this length at the top of its
    # channel only, because contacts over the whole 4 um couple VR and VG by
    # 0.66 fF. The rest of its diffusion adds series resistance, which the
    # extracted netlist does not show.
    variable switch_contact 0.25
    # With S_Y's contacts cut back, its neighbours' columns see each other
    # across it, so a VSS wall stands in a gap on either side.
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
    variable via4_size 1.18
    variable stub 0.8
}

proc cny::width {device} {
    variable widths
    return [dict get $widths $device]
}

# ASSEMBLY
proc cny::place {result x y} {
    box values [matched::iu $x] [matched::iu $y] [matched::iu $x] [matched::iu $y]
    getcell [dict get $result cell] child 0 0
    return [dict merge $result [dict create offset [list $x $y]]]
}

proc cny::to_top {placed rect} {
    lassign [dict get $placed offset] dx dy
    return [matched::shift $rect $dx $dy]
}

# The metal that a reference names in a placed cell, as {layer rect} in the
# top cell: {port NET} or {track SIDE NET}.
proc cny::metal {placed reference} {
    lassign $reference kind a b
    if {$kind eq "port"} {
        lassign [dict get $placed ports $a] layer rect
        return [list $layer [to_top $placed $rect]]
    }
    set y [dict get $placed levels $a,$b]
    foreach rect [dict get $placed straps $b] {
        lassign [matched::mid $rect] - ry
        if {abs($ry - $y) < 0.001} {
            return [list metal2 [to_top $placed $rect]]
        }
    }
    error "cny: no track $a $b"
}

proc cny::line {x y1 y2} {
    variable metal3_width
    set h [expr {$metal3_width / 2.0}]
    matched::rect metal3 [list [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]]
}

# A metal3 line at x over every metal it reaches and over the span given.
# A metal2 strap is reached by via2 and run on to x where it ends short, a
# metal3 port by the line itself. Returns the line's span.
proc cny::connect {x targets {span {}}} {
    set ys $span
    foreach {placed reference} $targets {
        lassign [metal $placed $reference] layer rect
        lassign $rect x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        lappend ys $y
        if {$layer eq "metal2"} {
            if {$x < $x1 + 0.2 || $x > $x2 - 0.2} {
                set end [expr {$x < $x1 ? $x1 : $x2}]
                matched::rect metal2 [list [expr {min($end, $x) - 0.2}] $y1 [expr {max($end, $x) + 0.2}] $y2]
            }
            matched::via2_landing_at $x $y
        } elseif {$layer ne "metal3"} {
            error "cny: cannot reach $layer"
        }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    line $x $y1 $y2
    return [list $y1 $y2]
}

# Metal3 up to metal5 at one point, under a metal5 shape drawn apart.
proc cny::stack {x y} {
    variable via4_size
    set h [expr {$via4_size / 2.0}]
    matched::via3_at $x $y
    matched::rect metal4 [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    matched::rect via4 [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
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
# S_Y's two contact columns are cut back to the top of its channel, in the
# row's own cell. The cut ends keep li and metal1 past the last contact.
proc cny::trim_switch {row} {
    variable dir
    variable switch_contact
    variable length
    set finger [matched::finger_geometry [matched::mos_kind cny n regular] [width MSY] $length bottom]
    set pitch [dict get $finger pitch]
    lassign [matched::mid [lindex [dict get $row straps SY_EN] 0]] x
    set cut [expr {[width MSY] - $switch_contact}]
    set contact [expr {$matched::contact_width / 2.0}]
    set column [expr {$matched::column_width / 2.0}]

    load [dict get $row cell] -silent
    foreach cx [list [expr {$x - $pitch / 2.0}] [expr {$x + $pitch / 2.0}]] {
        matched::box_um [list [expr {$cx - $column - 0.005}] -0.05 [expr {$cx + $column + 0.005}] $cut]
        foreach layer {ndiffc viali locali metal1} {
            erase $layer
        }
        matched::rect ndiff [list [expr {$cx - $contact}] 0.0 [expr {$cx + $contact}] $cut]
        matched::rect locali [list [expr {$cx - $contact}] [expr {$cut - 0.08}] [expr {$cx + $contact}] $cut]
        matched::rect metal1 [list [expr {$cx - $column}] [expr {$cut - 0.06}] [expr {$cx + $column}] $cut]
    }
    set here [pwd]
    cd $dir
    try {
        save [dict get $row cell]
    } finally {
        cd $here
    }
    return $x
}

proc cny::build {} {
    variable dir
    variable length
    variable compensation
    variable unit
    variable columns
    variable halo
    variable node_x
    variable control_pitch
    variable row_gap
    variable bus_width
    variable spine_width
    variable via4_size
    variable wall_gap
    variable wall_width

    # A gap of one device keeps a row's middle on the axis where one side
    # holds a device fewer.
    set finger [matched::finger_geometry [matched::mos_kind cny n regular] 1 $length bottom]
    set half [expr {[dict get $finger pitch] / 2.0 + 0.145}]   ;# as device_row spaces devices
    set slot [expr {2 * $half + $matched::row_diffusion_space}]
    set L $length

    # SUBCELLS
    set array [matched::plate_array -name cny_array -width $unit -length $unit -dir $dir -map [list \
        [string repeat R $columns] [string repeat G $columns] [string repeat G $columns] [string repeat R $columns]]]

    set devices {}
    for {set k 0} {$k < $compensation} {incr k} {
        lappend devices [list [width MPG] $L VDDA VG VG]
    }
    lappend devices [list gap $slot] [list [width MRT] $L VDDA VG VG] [list gap 1.0] \
        [list [width MR] $L R_B VREF VR] [list [width MRD] $L VDDA VR VREF]
    for {set k 0} {$k < $compensation} {incr k} {
        lappend devices [list [width MPR] $L VDDA VR VR]
    }
    set reset [matched::device_row -name cny_reset -type p -rail VREF -join 0 -dir $dir -devices $devices \
        -above {{VG VR} VREF} -below {VDDA {R_B narrow}}]

    # A and its dummies are the tall devices, so S_Y has a row of its own
    # and its two columns rise to their tracks side by side only briefly.
    set transfer [matched::device_row -name cny_transfer -type n -rail VSS -join 0 -dir $dir -devices [list \
        [list [width MADG] $L AB VG VG] \
        [list [width MA] $L A_EN VG VM] \
        [list [width MADM] $L AB VM VM] \
        [list gap [expr {$wall_gap + $slot}]] \
        [list [width MAT] $L VSS VR VR] \
        [list [width MADT] $L VDDA VR VR]] \
        -above {{VG VR} {VM narrow}} -below {{AB VDDA} {A_EN narrow} VSS}]
    set switch [matched::device_row -name cny_switch -type n -rail VSS -join 0 -dir $dir -devices [list \
        [list [width MG] $L G_EN VSS VG] \
        [list [width MGD] $L GB VG VG] \
        [list [width MSYG] $L SYB VG VG] \
        [list gap $wall_gap] \
        [list [width MSY] $L SY_EN VG VR] \
        [list gap $wall_gap] \
        [list [width MSYR] $L SYB VR VR] \
        [list [width MGDT] $L VDDA VR VR] \
        [list [width MGT] $L VSS VR VR]] \
        -above {{VG narrow} {VR narrow} VSS} -below {{SY_EN narrow} SYB {GB VDDA} {G_EN narrow} VSS}]
    set switch_axis [trim_switch $switch]
    lassign [dict get $switch inner] x1 - x2 -
    if {abs($switch_axis - ($x1 + $x2) / 2.0) > 0.001} {
        error "cny: S_Y at x = $switch_axis is off the middle of its row"
    }

    set inverter_p [matched::device_row -name cny_inverter_p -type p -rail VDDA -join 0 -dir $dir -devices [list \
        [list [width INVP] $L A_EN VDDA AB] \
        [list [width INVP] $L G_EN VDDA GB] \
        [list [width INVP] $L SY_EN VDDA SYB]] \
        -above {VDDA AB GB SYB} -below {A_EN G_EN SY_EN}]
    set inverter_n [matched::device_row -name cny_inverter_n -type n -rail VSS -join 0 -dir $dir -devices [list \
        [list [width INVN] $L A_EN VSS AB] \
        [list [width INVN] $L G_EN VSS GB] \
        [list [width INVN] $L SY_EN VSS SYB]] \
        -above {VSS AB GB SYB} -below {A_EN G_EN SY_EN}]

    set previous [matched::start_cell cny::build cny]

    # PLACEMENT
    # The array is centred on x = 0 with its lower edge at y = 0, and the
    # rows are stacked below it, each centred on its own middle.
    lassign [dict get $array bbox] ax1 ay1 ax2 ay2
    set array [place $array [matched::on_grid [expr {-($ax1 + $ax2) / 2.0}]] [matched::on_grid [expr {-$ay1}]]]
    lassign [lindex [metal $array {port G}] 1] - gy1 - -
    set bus_y [matched::on_grid [expr {$gy1 - $halo - $bus_width / 2.0}]]

    lassign [dict get $switch outer] sx1 - sx2 -
    set side_x [expr {-($sx2 - $sx1) / 2.0 - 0.8}]
    set control_x [dict create SYB 0.0 SY_EN [expr {-$control_pitch}] GB [expr {-2 * $control_pitch}] \
        G_EN [expr {-3 * $control_pitch}] AB $side_x A_EN [expr {$side_x - $control_pitch}]]
    set inverter_x [expr {([dict get $control_x A_EN] + [dict get $control_x SYB]) / 2.0}]

    set y [expr {$bus_y - $bus_width / 2.0 - $row_gap}]
    foreach key {reset transfer switch inverter_p inverter_n} centre [list 0.0 0.0 0.0 $inverter_x $inverter_x] {
        set result [set $key]
        lassign [dict get $result bbox] x1 y1 x2 y2
        lassign [dict get $result inner] ix1 - ix2 -
        set dx [matched::on_grid [expr {$centre - ($ix1 + $ix2) / 2.0}]]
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

    # WALLS
    # VSS walls in metal1 join the rings across the rows, one on either side
    # of S_Y and one between A's dummy on VM and A's twin.
    set wall_x [expr {$half + ($matched::row_diffusion_space + $wall_gap) / 2.0}]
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

    # CONTROLS
    # Each control and its complement run down to both inverter rows, those
    # of A beside the switch row, and the controls go on to the lower edge.
    foreach net {A_EN AB G_EN GB SY_EN SYB} {
        set x [dict get $control_x $net]
        set row [expr {$net in {A_EN AB} ? $transfer : $switch}]
        set targets [list $row [list track below $net]]
        if {$net in {A_EN G_EN SY_EN}} {
            lappend targets $inverter_p [list track below $net] $inverter_n [list track below $net]
            connect $x $targets [list $bottom]
        } else {
            lappend targets $inverter_p [list track above $net] $inverter_n [list track above $net]
            connect $x $targets
        }
    }

    # SUPPLIES
    # VDDA shares its level with a control in two rows, so it is reached
    # from the right only.
    set x_vdd [expr {$outer + 0.8}]
    set x_vss [expr {$outer + 1.6}]
    connect $x_vdd [list $reset {track below VDDA} $transfer {track below VDDA} $switch {track below VDDA} \
        $inverter_p {track above VDDA}]
    foreach sign {-1 1} {
        connect [expr {$sign * $x_vss}] [list $transfer {track below VSS} $switch {track above VSS} \
            $switch {track below VSS} $inverter_n {track above VSS}]
    }

    # PORTS
    set ports {}
    foreach net {VR VG} sign {1 -1} {
        lappend ports $net [stub [expr {$sign * $node_x}] [expr {$bus_y - $h - 0.6}]]
    }
    foreach net {VM R_B} row [list $transfer $reset] side {above below} {
        set rect [lindex [metal $row [list track $side $net]] 1]
        lassign [matched::mid $rect] x
        lappend ports $net [stub $x [tap $x $rect]]
    }
    foreach net {G_EN SY_EN A_EN} {
        lappend ports $net [stub [dict get $control_x $net] [expr {$bottom + 0.4}]]
    }
    set x [expr {[lindex [to_top $reset [dict get $reset inner]] 2] - 1.0}]
    lappend ports VREF [stub $x [tap $x [lindex [metal $reset {track above VREF}] 1]]]
    lassign [lindex [metal $inverter_p {track above VDDA}] 1] - y1 - y2
    lappend ports VDDA [stub $x_vdd [expr {($y1 + $y2) / 2.0}]]
    lassign [lindex [metal $inverter_n {track above VSS}] 1] - y1 - y2
    lappend ports VSS [stub -$x_vss [expr {($y1 + $y2) / 2.0}]]
    return [matched::finish_cell cny $dir $ports $previous]
}

cny::build
