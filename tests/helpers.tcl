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
# With capacitors 1 the wiring capacitors are written too, which the LVS
# netlist leaves out.
proc helpers::extracted_netlist {cell dir {capacitors 0}} {
    set here [pwd]
    cd $dir
    try {
        load $cell -silent
        extract all
        ext2spice lvs
        if {$capacitors} {
            ext2spice cthresh 0
        }
        ext2spice
    } finally {
        if {$capacitors} {
            ext2spice cthresh infinite
        }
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

# Devices of an .ext file as {model x y gate terminal terminal}, with x and y
# the gate's corner in um.
proc helpers::ext_devices {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    foreach line $lines {
        if {![string match "device *" $line]} continue
        if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ l=\d+ w=\d+ "[^"]*" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)" } $line -> model x y gate first second]} {
            error "unparsed device line in $path: $line"
        }
        lappend devices [list $model [matched::um $x] [matched::um $y] $gate $first $second]
    }
    return $devices
}

# Count and mean x of the devices of each gate net, as {NET {count mean}}.
proc helpers::gate_centroids {devices} {
    set sums [dict create]
    foreach device $devices {
        lassign $device - x - gate
        dict lappend sums $gate $x
    }
    set result {}
    foreach gate [lsort [dict keys $sums]] {
        set xs [dict get $sums $gate]
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        lappend result $gate [list [llength $xs] [format %.3f $mean]]
    }
    return $result
}

# Full DRC of a cell in memory, as the count of violations.
proc helpers::drc_count {cell} {
    load $cell -silent
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    if {![string is entier -strict $count]} {
        error "DRC of $cell gave no count: '$count'"
    }
    return $count
}

# The rule names, such as LU.2, that full DRC of a cell breaks, sorted.
proc helpers::drc_rules {cell} {
    helpers::drc_count $cell
    set rules {}
    foreach {why boxes} [drc listall why] {
        if {![regexp {\(([^()]+)\)$} $why -> rule]} {
            error "DRC of $cell gave a reason without a rule: '$why'"
        }
        lappend rules $rule
    }
    return [lsort -unique $rules]
}

# The rectangles mirrored about x = centre, sorted, for comparison with the
# sorted originals. Magic stores each plane as maximal horizontal strips,
# which a mirror maps onto themselves.
proc helpers::mirrored {rects centre} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list [format %.3f [expr {2 * $centre - $x2}]] [format %.3f $y1] \
            [format %.3f [expr {2 * $centre - $x1}]] [format %.3f $y2]]
    }
    return [lsort $result]
}

proc helpers::sorted {rects} {
    return [lsort [lmap rect $rects {lmap value $rect {format %.3f $value}}]]
}

# Rectangles that have no mirror image about the middle of their own extent,
# or "" when the set is mirror-symmetric.
proc helpers::asymmetric {rects} {
    if {[llength $rects] == 0} {
        error "no rectangles to compare"
    }
    set xs {}
    foreach rect $rects {
        lassign [matched::check_rect rectangle $rect] x1 - x2
        lappend xs $x1 $x2
    }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set mirror [helpers::mirrored $rects $centre]
    set missing {}
    foreach rect [helpers::sorted $rects] {
        if {$rect ni $mirror} {
            lappend missing $rect
        }
    }
    return $missing
}
