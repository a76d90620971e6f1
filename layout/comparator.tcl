lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched

namespace eval comparator {
    variable dir build/mag
    variable metal3_width 0.4
}

# ASSEMBLY
foreach {name target} {place place_result to_top to_top metal placed_metal line metal3_line connect connect_line} {
    interp alias {} comparator::$name {} matched::$target
}

proc comparator::name {net x y} {
    matched::box_um [list $x $y $x $y]
    label $net c metal3
}

proc comparator::build {} {
    variable dir
    variable metal3_width

    # SUBCELLS
    set decap [matched::device_row -name comparator_decap -type p -rail VDDA -dir $dir \
        -devices {{5 6 IBIAS VDDA VDDA} {5 6 IBIAS VDDA VDDA}} -above {VDDA} -below {IBIAS}]
    set tail [matched::current_mirror -name comparator_tail -type p -width 1.0 -length 0.5 \
        -fingers 4 -ratio 3 -output_source X -dir $dir]
    set bias [matched::device_row -name comparator_bias -type p -rail VDDA -join 0 -dir $dir -devices {
        {1 0.15 CLKB VDDA X}
        {3 0.5 IBIAS VDDA CS}
        {1 0.15 CLK VDDA CLKB}
        {3 0.5 IBIAS CS VDDA}
        {1 0.15 CLKB X VDDA}
    } -above {CLKB VDDA X {CS narrow}} -below {IBIAS CLKB CLK}]
    set pair [matched::device_pair -name comparator_pair -type p -width 2.5 -length 0.26 \
        -fingers 4 -body CS -dir $dir]
    set reset [matched::device_row -name comparator_reset -type n -rail VSS -join 0 -dir $dir -devices {
        {0.5 0.15 CLKB DP VSS}
        {1 0.15 CLK VSS CLKB}
        {0.5 0.15 CLKB VSS DN}
    } -above {VSS {DP DN} CLKB} -below {CLKB CLK}]
    set latch [matched::device_pair -name comparator_latch -type n -flavour lvt -width 1.0 \
        -length 0.26 -fingers 8 -dir $dir]
    set lower [matched::device_row -name comparator_lower -type n -rail VSS -join 0 -dir $dir -devices {
        {0.5 0.15 LP VSS OUTN}
        {1 0.15 LN SP LP}
        {gap 0.6}
        {1 0.15 LP LN SN}
        {0.5 0.15 LN OUTP VSS}
    } -above {VSS {OUTN OUTP} {SP SN} {LP LN}} -below {{LP narrow} {LN narrow}}]
    set upper [matched::device_row -name comparator_upper -type p -rail VDDA -join 0 -dir $dir -devices {
        {1 0.15 LP VDDA OUTN}
        {1 0.15 CLK SP VDDA}
        {1 0.15 CLK LP VDDA}
        {1 0.15 LN LP VDDA}
        {gap 0.6}
        {1 0.15 LP VDDA LN}
        {1 0.15 CLK VDDA LN}
        {1 0.15 CLK VDDA SN}
        {1 0.15 LN OUTP VDDA}
    } -above {VDDA {OUTN OUTP} {SP SN} {LP LN}} -below {CLK {LP narrow} {LN narrow}}]

    set previous [matched::start_cell comparator::build comparator]

    # PLACEMENT
    # Every cell is centred on x = 0, the input pair's axis, and the cells
    # are stacked from the top with the gaps given. The latch pair is
    # flipped, so that both integrating nodes reach it over about the same
    # length. Gaps between nwells on VDDA are filled with nwell.
    set y 0.0
    foreach {key gap flip} {decap 1.0 0 tail 1.0 0 bias 2.4 0 pair 1.5 0 reset 1.2 0 latch 1.2 1 \
            lower 1.6 0 upper 0.0 0} {
        set result [set $key]
        lassign [dict get $result bbox] x1 y1 x2 y2
        set dx [matched::on_grid [expr {-($x1 + $x2) / 2.0}]]
        set dy [matched::on_grid [expr {$y - $y2}]]
        set $key [place $result $dx $dy $flip]
        set y [expr {$dy + $y1 - $gap}]
    }
    foreach {upper_key lower_key} {decap tail tail bias} {
        lassign [to_top [set $upper_key] [dict get [set $upper_key] bbox]] ax1 ay1 ax2 -
        lassign [to_top [set $lower_key] [dict get [set $lower_key] bbox]] bx1 - bx2 by2
        matched::rect nwell [list [expr {max($ax1, $bx1)}] [expr {$by2 - 0.5}] [expr {min($ax2, $bx2)}] [expr {$ay1 + 0.5}]]
    }
    lassign [matched::cell_bbox] cx1 bottom cx2 top

    # LINES
    # Mirrored nets run on metal3 lines at mirrored x. Lines that never
    # share a height share an x.
    set x_cs 1.4
    set x_s 1.4
    set x_d 2.1
    set x_x 2.8
    set x_l 2.8
    set x_ibias 3.5
    set x_o 3.5
    set x_clk 4.2
    set x_vss 4.9
    set x_vdd 5.8

    connect 0 [list $bias {track above CLKB} $bias {track below CLKB} $reset {track above CLKB} $reset {track below CLKB}]
    name CLKB 0 [lindex [metal $reset {track above CLKB}] 1 1]
    foreach sign {-1 1} {
        set x [expr {$sign * $x_ibias}]
        connect $x [list $decap {track below IBIAS} $tail {port IREF} $bias {track below IBIAS}] [list $top]
        set x [expr {$sign * $x_cs}]
        connect $x [list $tail {port IOUT} $bias {track above CS} $pair {port CS} $pair {port S}]
        set x [expr {$sign * $x_x}]
        connect $x [list $tail {port X} $bias {track above X}]
        set x [expr {$sign * $x_clk}]
        connect $x [list $bias {track below CLK} $reset {track below CLK} $upper {track below CLK}] [list $bottom]
        set x [expr {$sign * $x_vdd}]
        connect $x [list $decap {track above VDDA} $tail {port VDD} $bias {track above VDDA} $upper {track above VDDA}]
        set x [expr {$sign * $x_vss}]
        connect $x [list $reset {track above VSS} $latch {port S} $latch {port VSS} $lower {track above VSS}]
    }
    name CS [expr {-$x_cs}] [lindex [metal $pair {port S}] 1 1]
    name X [expr {-$x_x}] [lindex [metal $bias {track above X}] 1 1]

    # Both integrating nodes span the same height, from the pair's top strap
    # to the latch pair's far strap.
    set d_span [list [lindex [metal $pair {port DB}] 1 1] [lindex [metal $latch {port GA}] 1 1]]
    foreach sign {-1 1} node {DP DN} pair_port {DA DB} latch_port {GA GB} {
        set x [expr {$sign * $x_d}]
        connect $x [list $pair [list port $pair_port] $reset [list track above $node] $latch [list port $latch_port]] $d_span
        name $node $x [lindex [metal $reset [list track above $node]] 1 1]
    }
    set s_span [list [lindex [metal $latch {port DA}] 1 1] [lindex [metal $upper {track above SP}] 1 1]]
    foreach sign {-1 1} node {SP SN} latch_port {DA DB} {
        set x [expr {$sign * $x_s}]
        connect $x [list $latch [list port $latch_port] $lower [list track above $node] $upper [list track above $node]] $s_span
        name $node $x [lindex [metal $lower [list track above $node]] 1 1]
    }
    foreach sign {-1 1} node {LP LN} output {OUTN OUTP} {
        set x [expr {$sign * $x_l}]
        connect $x [list $lower [list track above $node] $lower [list track below $node] \
            $upper [list track above $node] $upper [list track below $node]]
        name $node $x [lindex [metal $lower [list track above $node]] 1 1]
        set x [expr {$sign * $x_o}]
        connect $x [list $lower [list track above $output] $upper [list track above $output]] [list $bottom]
    }

    # INPUTS
    # The pair's gate straps run out to the cell's sides in metal2.
    lassign [metal $pair {port GA}] - inp
    lassign [metal $pair {port GB}] - inn
    set inp [list $cx1 [lindex $inp 1] [lindex $inp 2] [lindex $inp 3]]
    set inn [list [lindex $inn 0] [lindex $inn 1] $cx2 [lindex $inn 3]]
    matched::rect metal2 $inp
    matched::rect metal2 $inn

    # PORTS
    set h [expr {$metal3_width / 2.0}]
    set stub 1.0
    set y_vdd [lindex [metal $bias {track above VDDA}] 1 1]
    set y_vss [lindex [metal $lower {track above VSS}] 1 1]
    set ports [list \
        INP [list metal2 [list $cx1 [lindex $inp 1] [expr {$cx1 + $stub}] [lindex $inp 3]]] \
        INN [list metal2 [list [expr {$cx2 - $stub}] [lindex $inn 1] $cx2 [lindex $inn 3]]] \
        CLK [list metal3 [list [expr {-$x_clk - $h}] $bottom [expr {-$x_clk + $h}] [expr {$bottom + $stub}]]] \
        OUTP [list metal3 [list [expr {$x_o - $h}] $bottom [expr {$x_o + $h}] [expr {$bottom + $stub}]]] \
        OUTN [list metal3 [list [expr {-$x_o - $h}] $bottom [expr {-$x_o + $h}] [expr {$bottom + $stub}]]] \
        IBIAS [list metal3 [list [expr {-$x_ibias - $h}] [expr {$top - $stub}] [expr {-$x_ibias + $h}] $top]] \
        VDDA [list metal3 [list [expr {-$x_vdd - $h}] [expr {$y_vdd - $stub / 2.0}] [expr {-$x_vdd + $h}] [expr {$y_vdd + $stub / 2.0}]]] \
        VSS [list metal3 [list [expr {-$x_vss - $h}] [expr {$y_vss - $stub / 2.0}] [expr {-$x_vss + $h}] [expr {$y_vss + $stub / 2.0}]]]]
    return [matched::finish_cell comparator $dir $ports $previous]
}

comparator::build
