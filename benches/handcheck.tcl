# Hand calculations that the primitives' benches are held against, and a
# plain ngspice run of a bench deck on a netlist of our choosing.

namespace eval handcheck {}

# FIGURES
# Every line "name = value" of a run's output, as a dict of name to values.
proc handcheck::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name has no number: '$value'"
        }
        dict lappend figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "the output holds no figure"
    }
    return $figures
}

proc handcheck::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name was not printed"
    }
    return [dict get $figures $name]
}

# KIT
# A parameter of the kit's models, written {BASE+corner_factor*DELTA} or as a
# plain number, at corner_factor 1.
proc handcheck::kit_parameter {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pattern "^\\.param\\s+$name\\s*=\\s*(\\S+)"
    if {![regexp -line $pattern $text -> value]} {
        error "$path sets no $name"
    }
    if {[regexp {^\{([^+]+)\+corner_factor\*([^\}]+)\}$} $value -> base delta]} {
        if {[string is double -strict $base] && [string is double -strict $delta]} {
            return [expr {$base + $delta}]
        }
    } elseif {[string is double -strict $value]} {
        return $value
    }
    error "$name in $path is not a number: '$value'"
}

# Area capacitance (F/um2) and the growth of each side (um) of a MIM unit.
proc handcheck::mim_constants {pdk_root} {
    set path [file join $pdk_root sky130A libs.tech combined continuous parameters_cap_nom.spice]
    return [list [kit_parameter $path sw_cap_mim_ca] [expr {[kit_parameter $path sw_cap_mim_dw] * 1e6}]]
}

# NETLIST
# The capacitors of a netlist as {node node farads}, MIM units sized as the
# kit's model sizes them.
proc handcheck::capacitors {netlist mim} {
    lassign $mim area_capacitance growth
    set capacitors {}
    foreach line [split $netlist \n] {
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\M(.*)$} $line -> top bottom rest]} {
            if {![regexp {\ml=(\S+)} $rest -> length] || ![regexp {\mw=(\S+)} $rest -> width]
                    || ![string is double -strict $length] || ![string is double -strict $width]} {
                error "MIM unit without a size: $line"
            }
            lappend capacitors [list $top $bottom [expr {$area_capacitance * ($width + $growth) * ($length + $growth)}]]
        } elseif {[regexp -nocase {^C} $line]} {
            if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
                error "capacitor not read: $line"
            }
            lappend capacitors [lrange $line 1 3]
        }
    }
    if {[llength $capacitors] == 0} {
        error "the netlist holds no capacitor"
    }
    return $capacitors
}

# Capacitance between two nodes, or from one node to every other node.
proc handcheck::between {capacitors node {other ""}} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        if {$first eq $second} {
            continue
        }
        if {($first eq $node && ($other eq "" || $second eq $other))
                || ($second eq $node && ($other eq "" || $first eq $other))} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# COMPARISON
proc handcheck::within {measured expected relative {absolute 0.0}} {
    return [expr {abs($measured - $expected) <= $absolute + $relative * abs($expected)}]
}

# RUNS
# Runs a bench deck on one netlist at the kit's typical corner, 27 C and the
# given supply. The run's deck is the bench's title, the models, the netlist
# and the supply parameter, then the rest of the bench, with any parameter
# of params set again after it.
proc handcheck::run_deck {deck netlist dir {vdd 1.8} {params {}}} {
    set pdk_root $::env(PDK_ROOT)
    set combined [file join $pdk_root sky130A libs.tech combined]
    foreach path [list $deck $netlist [file join $combined sky130.lib.spice] [file join $combined spinit]] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    file mkdir $dir
    set channel [open [file join $dir run.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".lib [file join $combined sky130.lib.spice] tt"
    puts $channel ".include [file normalize $netlist]"
    puts $channel ".temp 27"
    puts $channel ".param vdd=$vdd"
    set body [join [lrange $lines 1 end] \n]
    dict for {name value} $params {
        if {![regexp -line "^\\.param .*\\m$name=" $body]} {
            error "[file tail $deck] has no parameter $name"
        }
        if {![string is double -strict $value]} {
            error "parameter $name must be a number, got '$value'"
        }
        set body [regsub -line "^(\\.param .*\\m$name=)\\S+" $body "\\1$value"]
    }
    puts $channel $body
    close $channel
    file copy -force [file join $combined spinit] [file join $dir .spiceinit]

    set here [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b run.sp 2>@1} output]
    } finally {
        cd $here
    }
    if {$status || [regexp -line {^.*(Error|error:).*$} $output line]} {
        if {![info exists line]} {
            set line [lindex [split [string trim $output] \n] end]
        }
        error "ngspice failed on [file tail $deck]: $line"
    }
    return $output
}
