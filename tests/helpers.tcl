package require tcltest

lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched

namespace eval helpers {
    variable work [file normalize [file join [file dirname [info script]] .. build test]]
}

proc helpers::workdir {name} {
    variable work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# EXTRACTION
proc helpers::extracted_netlist {cell dir} {
    set here [pwd]
    cd $dir
    try {
        load $cell -silent
        extract all
        ext2spice lvs
        ext2spice
    } finally {
        cd $here
    }
    set path [file join $dir $cell.spice]
    if {![file exists $path]} {
        error "extraction of $cell wrote no netlist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc helpers::subckt_ports {netlist cell} {
    if {![regexp -line "^\\.subckt $cell (.*)\$" $netlist -> ports]} {
        error "netlist has no subcircuit $cell"
    }
    return [string trim $ports]
}

# Count of MIM units per pair of plates, as {TOP A 8 ...}.
proc helpers::mim_counts {netlist} {
    set counts [dict create]
    foreach line [split $netlist \n] {
        if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom]} {
            dict incr counts "$top $bottom"
        }
    }
    return [lsort -stride 2 $counts]
}

proc helpers::device_lines {netlist} {
    return [lsearch -all -inline -regexp [split $netlist \n] {^[XMCRDQ]}]
}

# LAYOUT GEOMETRY
# Rectangles of the named layers in a .mag file, in um.
proc helpers::mag_rects {path layers} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rects {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [lmap value [list $x1 $y1 $x2 $y2] {matched::um $value}]
        }
    }
    return $rects
}

# The first point of the target that no rectangle covers, as {x y}, or ""
# when the rectangles cover it all. Coordinates are cut at every edge, so
# each cell between cuts is either wholly covered or not.
proc helpers::uncovered {rects target} {
    set target [matched::check_rect "target" $target]
    set rects [lmap rect $rects {matched::check_rect "rectangle" $rect}]
    lassign $target tx1 ty1 tx2 ty2
    set xs [list $tx1 $tx2]
    set ys [list $ty1 $ty2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            if {$x > $tx1 && $x < $tx2} {lappend xs $x}
        }
        foreach y [list $y1 $y2] {
            if {$y > $ty1 && $y < $ty2} {lappend ys $y}
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set inside 0
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return [list [format %.4f $x] [format %.4f $y]]
            }
        }
    }
    return ""
}

# Gaps in a ring of the given layers around the inner box, as a list of
# uncovered points, one per side at most.
proc helpers::ring_gaps {path layers inner width} {
    set rects [helpers::mag_rects $path $layers]
    set gaps {}
    foreach strip [matched::ring_strips $inner [matched::expand $inner $width]] {
        set point [helpers::uncovered $rects $strip]
        if {$point ne ""} {
            lappend gaps $point
        }
    }
    return $gaps
}
