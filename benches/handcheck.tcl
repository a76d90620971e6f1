# Hand calculations that the primitives' benches are held against, and a
# plain ngspice run of a bench deck on a netlist of our choosing.

source [file join [file dirname [info script]] waveform.tcl]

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

# Ports of a subcircuit in their order.
proc handcheck::subckt_ports {netlist cell} {
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $netlist -> ports]} {
        error "the netlist has no subcircuit $cell"
    }
    return [string trim $ports]
}

# Weights of the groups of a binary array by hand, in the order of the
# subcircuit's ports: the first port is the top plate and the next count
# ports are the groups, the last of them the reference. A bench that wires
# its sources by position therefore sees exactly these weights.
proc handcheck::group_weights {netlist cell mim count} {
    set ports [subckt_ports $netlist $cell]
    if {[llength $ports] < $count + 1} {
        error "$cell has [llength $ports] ports, fewer than the top plate and $count groups"
    }
    set top [lindex $ports 0]
    set groups [lrange $ports 1 $count]
    set capacitors [capacitors $netlist $mim]
    set values [lmap group $groups {between $capacitors $top $group}]
    set reference [lindex $values end]
    if {$reference <= 0.0} {
        error "group [lindex $groups end] of $cell has no capacitance to $top"
    }
    return [lmap value $values {expr {$value / $reference}}]
}

# COMPARISON
proc handcheck::within {measured expected relative {absolute 0.0}} {
    return [expr {abs($measured - $expected) <= $absolute + $relative * abs($expected)}]
}

# CNY
# One LSB is V(VREF) over 1024.
proc handcheck::cny_lsb {vref} {
    return [expr {$vref / 1024.0}]
}

# The largest level error worked from the printed levels (mV) and gain_y.
proc handcheck::halving_by_hand {levels gain vref} {
    if {[llength $levels] != 10} {
        error "[llength $levels] levels printed, expected 10"
    }
    set worst 0.0
    set i 0
    foreach level $levels {
        incr i
        set error [expr {abs($level * 1e-3 - $gain * $vref / 2.0 ** $i) / [cny_lsb $vref]}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# R's step on VR, from the charge that its drain takes as it opens and the
# drawn capacitance from R_B to VR, which the same swing drives.
proc handcheck::r_step {charge wiring swing capacitance vref} {
    return [expr {($charge + $wiring * $swing) / $capacitance / [cny_lsb $vref]}]
}

# A capacitance from VR to VG takes VR down by V1 C_m / C while G empties VG
# after the first level, and half of that is lost at the second sharing.
proc handcheck::coupling_step {coupling capacitance vref} {
    return [expr {$vref / 2.0 * $coupling / (2.0 * $capacitance) / [cny_lsb $vref]}]
}

# From the file of tests/cases/cny_charge.sp: the level at which VG and VM
# with A closed hold the charge that VG held at VG1 with A open, over VG1,
# and the capacitance of VR.
proc handcheck::gain_by_charge {path vg1} {
    set waveform [waveform::read_waveform $path {time v(vg_open) q_open q_vr v(vg_closed) q_closed} true]
    set level [lindex [dict get $waveform v(vg_open)] end]
    if {abs($level - $vg1) > 1e-6} {
        error "$path: VG ends at $level V, not at VG1 = $vg1 V"
    }
    set held [lindex [dict get $waveform q_open] end]
    set taken [waveform::crossings $waveform q_closed $held rise]
    if {[llength $taken] == 0} {
        error "$path: the closed copy never takes [format %.4g $held] C"
    }
    set shared [waveform::value_at $waveform v(vg_closed) [lindex $taken 0]]
    return [list [expr {$shared / $vg1}] [expr {[lindex [dict get $waveform q_vr] end] / $vg1}]]
}

# RUNS
# Runs a bench deck on a list of netlists at the kit's typical corner, 27 C
# and the given supply. The run's deck is the bench's title, the models, the
# netlists and the supply parameter, then the rest of the bench, with any
# parameter of params set again after it.
proc handcheck::run_deck {deck netlists dir {vdd 1.8} {params {}}} {
    set pdk_root $::env(PDK_ROOT)
    set combined [file join $pdk_root sky130A libs.tech combined]
    foreach path [list $deck {*}$netlists [file join $combined sky130.lib.spice] [file join $combined spinit]] {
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
    foreach netlist $netlists {
        puts $channel ".include [file normalize $netlist]"
    }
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

# FINGER CAPACITOR
namespace eval handcheck {
    variable finger_tolerance 0.10
}

# Magic's sidewall rule for one metal in the nominal extraction, as {value
# offset}. Two edges of different nets at a separation s couple by
# value / (s + offset) aF for each um that they face.
proc handcheck::sidewall_rule {tech layer} {
    set channel [open $tech]
    set lines [split [read $channel] \n]
    close $channel
    set nominal 0
    set rules {}
    foreach line $lines {
        if {[regexp {^\s*variants\s+(\S+)} $line -> variants]} {
            set nominal [expr {"()" in [split $variants ,] || $variants eq "*"}]
            continue
        }
        if {!$nominal || ![regexp "^\\s*defaultsidewall\\s+\\S+\\s+${layer}(\\s|\$)" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words - - - value offset
        if {$offset eq ""} {
            set offset 0.0
        }
        if {[llength $words] > 5 || ![string is double -strict $value] || ![string is double -strict $offset]} {
            error "sidewall rule for $layer not read: [string trim $line]"
        }
        lappend rules [list $value $offset]
    }
    if {[llength $rules] == 0} {
        error "[file tail $tech] has no nominal sidewall rule for $layer"
    }
    if {[llength $rules] > 1} {
        error "[file tail $tech] has [llength $rules] nominal sidewall rules for $layer"
    }
    return [lindex $rules 0]
}

# Coupling of two fingers drawn on metal1 and metal2 at the given space, in
# F per um of their facing length.
proc handcheck::finger_coupling {tech space} {
    set total 0.0
    foreach layer {metal1 metal2} {
        lassign [sidewall_rule $tech $layer] value offset
        set total [expr {$total + $value * 1e-18 / ($space + $offset)}]
    }
    return $total
}

# Sizes of the finger capacitor that a layout script draws, as a dict of
# its options without the dash.
proc handcheck::finger_sizes {script} {
    set channel [open $script]
    set text [read $channel]
    close $channel
    if {![regexp -line {^matched::finger_cap\s+(.*)$} $text -> words]} {
        error "[file tail $script] draws no finger capacitor"
    }
    set sizes [dict create]
    foreach option {fingers length space} {
        if {![regexp "\\s-$option\\s+(\\S+)" " $words" -> value] || ![string is double -strict $value]} {
            error "[file tail $script] gives no number for -$option"
        }
        dict set sizes $option $value
    }
    return $sizes
}

# Each adjacent pair of fingers faces over the finger length less the gap at
# the tip, which equals the space.
proc handcheck::finger_facing {sizes} {
    dict with sizes {
        return [expr {($fingers - 1) * ($length - $space)}]
    }
}

proc handcheck::finger_agrees {measured estimate} {
    variable finger_tolerance
    return [within $measured $estimate $finger_tolerance]
}

# The bench's capacitance against the hand estimate and against the sum of
# the extracted capacitors between A and B, as two flags.
proc handcheck::finger_value {figures netlist tech sizes} {
    set values [figure $figures capacitance_ff]
    if {[llength $values] != 1} {
        error "capacitance_ff was printed [llength $values] times"
    }
    set measured [expr {$values * 1e-15}]
    set estimate [expr {[finger_facing $sizes] * [finger_coupling $tech [dict get $sizes space]]}]
    if {![file readable $netlist]} {
        error "cannot read $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    # The cell holds no MIM unit, so the MIM constants are never used.
    set extracted [between [capacitors $text {0.0 0.0}] A B]
    return [list [finger_agrees $measured $estimate] [within $measured $extracted 1e-4]]
}
