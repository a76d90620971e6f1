namespace eval matched {
    variable grid_nm 5
    variable build_dir build/mag
}

# OPTIONS
proc matched::options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in pairs, got '$arguments'"
    }
    set known [lmap {key value} $defaults {set key}]
    set result $defaults
    foreach {key value} $arguments {
        if {$key ni $known} {
            error "$caller: unknown option $key (known: [join $known {, }])"
        }
        dict set result $key $value
    }
    return $result
}

proc matched::length {caller option value {least 0.0} {most ""}} {
    if {![string is double -strict $value]} {
        error "$caller: $option must be a length in um, got '$value'"
    }
    if {$value <= 0.0} {
        error "$caller: $option must be greater than zero, got $value"
    }
    if {$value < $least} {
        error "$caller: $option must be at least $least um, got $value"
    }
    if {$most ne "" && $value > $most} {
        error "$caller: $option must be at most $most um, got $value"
    }
    return [on_grid $value]
}

# A rectangle {x1 y1 x2 y2} in um, on the grid, with x1 < x2 and y1 < y2.
proc matched::check_rect {what rect} {
    if {[llength $rect] != 4} {
        error "$what must be {x1 y1 x2 y2} in um, got '$rect'"
    }
    foreach value $rect {
        if {![string is double -strict $value]} {
            error "$what must hold four numbers, got '$rect'"
        }
    }
    set rect [lmap value $rect {on_grid $value}]
    lassign $rect x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$what {$rect} is empty or inside out"
    }
    return $rect
}

proc matched::cell_name {caller value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$caller: -name must be a plain cell name, got '$value'"
    }
    return $value
}

# GRID
proc matched::iu {um} {
    variable grid_nm
    return [expr {round($um * 1000.0 / $grid_nm)}]
}

proc matched::um {units} {
    variable grid_nm
    return [expr {round($units) * $grid_nm / 1000.0}]
}

proc matched::on_grid {um} {
    return [um [iu $um]]
}

proc matched::expand {rect d} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

proc matched::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# DRAWING
proc matched::rect {layer rect} {
    lassign $rect x1 y1 x2 y2
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc matched::box_um {rect} {
    lassign $rect x1 y1 x2 y2
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

# Ports are numbered in the order given, which is the order the extracted
# subcircuit takes.
proc matched::ports {ports} {
    set index 0
    foreach {name spec} $ports {
        lassign $spec layer rect
        box_um $rect
        label $name c $layer
        port $name make [incr index]
    }
}

# CELLS
# Opens a new empty cell and returns the cell that was open before, which
# finish_cell opens again.
proc matched::start_cell {caller name} {
    # With a selection, Magic names the selected cell as self, so the
    # caller's selection is dropped first.
    select clear
    set previous [cellname list self]
    if {$name eq $previous} {
        error "$caller: -name $name is the cell being edited"
    }
    units internal
    snap internal
    if {$name in [cellname list allcells]} {
        load matched_scratch -silent
        cellname delete $name
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    return $previous
}

proc matched::cell_bbox {} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [um $x1] [um $y1] [um $x2] [um $y2]]
}

proc matched::finish_cell {name dir ports previous} {
    ports $ports
    set bbox [cell_bbox]
    file mkdir $dir
    set path [file join $dir $name.mag]
    # Magic renames a cell saved under a path, so it is saved from its folder.
    set here [pwd]
    cd $dir
    try {
        save $name
    } finally {
        cd $here
    }
    if {$previous ni {"" "(UNNAMED)"}} {
        load $previous -silent
    }
    set port_dict [dict create]
    foreach {port spec} $ports {
        lassign $spec layer rect
        dict set port_dict $port [list $layer [lmap value $rect {on_grid $value}]]
    }
    return [dict create cell $name file $path bbox $bbox ports $port_dict]
}

# DEVICES
# Magic's generators draw at the origin, so each device is drawn once into a
# scratch cell of its own and placed by flattening an instance in place.
proc matched::device_cell {name device parameters} {
    if {$name in [cellname list allcells]} {
        return $name
    }
    set parent [cellname list self]
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] $parameters]
    sky130::${device}_draw [sky130::${device}_check $parameters]
    if {$parent ne ""} {
        load $parent -silent
    }
    return $name
}

proc matched::place_cell {name x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    set instance [getcell $name child 0 0]
    select cell $instance
    flatten -doinplace
    select clear
}
