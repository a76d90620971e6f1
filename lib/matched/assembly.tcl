# ASSEMBLY OF PLACED CELLS
# A placed cell is a generator's result with the offset of its origin and,
# where flipped upside down about its own middle, flip 1.
proc matched::place_result {result x y {flip 0}} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    set instance [getcell [dict get $result cell] child 0 0]
    if {$flip} {
        select cell $instance
        upsidedown
        select clear
    }
    return [dict merge $result [dict create offset [list $x $y] flip $flip]]
}

proc matched::to_top {placed rect} {
    lassign [dict get $placed offset] dx dy
    lassign $rect x1 y1 x2 y2
    if {[dict get $placed flip]} {
        lassign [dict get $placed bbox] - by1 - by2
        set y1 [expr {$by1 + $by2 - $y1}]
        set y2 [expr {$by1 + $by2 - $y2}]
    }
    return [list [expr {$x1 + $dx}] [expr {min($y1, $y2) + $dy}] [expr {$x2 + $dx}] [expr {max($y1, $y2) + $dy}]]
}

# The metal of a placed cell that a reference names, as {layer rect} in the
# top cell: {port NET} for a port, {track SIDE NET} for a row's track.
proc matched::placed_metal {placed reference} {
    lassign $reference kind a b
    if {$kind eq "port"} {
        lassign [dict get $placed ports $a] layer rect
        return [list $layer [to_top $placed $rect]]
    }
    set y [dict get $placed levels $a,$b]
    foreach rect [dict get $placed straps $b] {
        lassign [mid $rect] - ry
        if {abs($ry - $y) < 0.001} {
            return [list metal2 [to_top $placed $rect]]
        }
    }
    error "matched::placed_metal: no track $a $b"
}

# A vertical metal3 line at x.
proc matched::metal3_line {x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect metal3 [list [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]]
}

# A metal3 line at x from the first to the last of the metals it reaches,
# over at least the span given. A metal3 port is reached by the line
# itself, a metal2 strap by via2 with the strap run on to x where it ends
# short, a metal1 one through via1 and a metal2 pad as wide as track. Returns
# the line's span.
proc matched::connect_line {x targets {span {}} {track 0.32}} {
    set ys $span
    foreach {placed reference} $targets {
        lassign [placed_metal $placed $reference] layer rect
        lassign $rect x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        lappend ys $y
        set h [expr {$track / 2.0}]
        if {$layer eq "metal2"} {
            if {$x < $x1 + 0.2 || $x > $x2 - 0.2} {
                set end [expr {$x < $x1 ? $x1 : $x2}]
                rect metal2 [list [expr {min($end, $x) - 0.2}] $y1 [expr {max($end, $x) + 0.2}] $y2]
            }
        } elseif {$layer eq "metal1"} {
            set inside [expr {$x >= $x1 + 0.5 && $x <= $x2 - 0.5}]
            if {$inside} {
                set xp [expr {$x + 0.42 <= $x2 - 0.2 ? $x + 0.42 : $x - 0.42}]
            } else {
                set xp [expr {$x < $x1 ? $x1 + 0.2 : $x2 - 0.2}]
            }
            via1_at $xp $y
            rect metal2 [list [expr {min($xp, $x) - 0.2}] [expr {$y - $h}] [expr {max($xp, $x) + 0.2}] [expr {$y + $h}]]
        } elseif {$layer eq "metal3"} {
            continue
        } else {
            error "matched::connect_line: cannot reach $layer"
        }
        via2_landing_at $x $y
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    metal3_line $x $y1 $y2
    return [list $y1 $y2]
}

