source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. benches handcheck.tcl]
namespace import tcltest::*

set dir [helpers::workdir finger_cap]
set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]

# Capacitors of a netlist of Magic's own as {node node farads}.
proc finger_capacitors {netlist} {
    set scale {"" 1 a 1e-18 f 1e-15 p 1e-12}
    set capacitors {}
    foreach line [split $netlist \n] {
        if {![string match C* $line]} continue
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afp]?)(\s|$)} $line -> first second value unit]
                || ![string is double -strict $value]} {
            error "capacitor not read: $line"
        }
        lappend capacitors [list $first $second [expr {$value * [dict get $scale $unit]}]]
    }
    return $capacitors
}

proc finger_nodes {netlist cell} {
    set nodes [helpers::subckt_ports $netlist $cell]
    foreach capacitor [finger_capacitors $netlist] {
        lappend nodes {*}[lrange $capacitor 0 1]
    }
    return [lsort -unique $nodes]
}

# ARGUMENTS
test finger_cap-short {a finger just under 1 um is refused} -body {
    matched::finger_cap -dir $dir -length 0.995
} -returnCodes error -result {matched::finger_cap: -length must be at least 1.0 um, got 0.995}

test finger_cap-narrow {a finger just under 0.14 um wide is refused} -body {
    matched::finger_cap -dir $dir -width 0.135
} -returnCodes error -result {matched::finger_cap: -width must be at least 0.14 um, got 0.135}

test finger_cap-close {a space just under 0.14 um is refused} -body {
    matched::finger_cap -dir $dir -space 0.135
} -returnCodes error -result {matched::finger_cap: -space must be at least 0.14 um, got 0.135}

test finger_cap-wide {a finger just over 3 um wide is refused} -body {
    matched::finger_cap -dir $dir -width 3.005
} -returnCodes error -result {matched::finger_cap: -width must be at most 3.0 um, got 3.005}

test finger_cap-far {a space just over 0.5 um is refused} -body {
    matched::finger_cap -dir $dir -space 0.505
} -returnCodes error -result {matched::finger_cap: -space must be at most 0.5 um, got 0.505}

test finger_cap-one-finger {a single finger is refused} -body {
    matched::finger_cap -dir $dir -fingers 1
} -returnCodes error -result {matched::finger_cap: -fingers must be a whole number of at least 2, got '1'}

test finger_cap-fraction {a finger count that is no whole number is refused} -body {
    matched::finger_cap -dir $dir -fingers 2.5
} -returnCodes error -result {matched::finger_cap: -fingers must be a whole number of at least 2, got '2.5'}

test finger_cap-garbled-length {a length that is no number is refused} -body {
    matched::finger_cap -dir $dir -length 6um
} -returnCodes error -result {matched::finger_cap: -length must be a length in um, got '6um'}

test finger_cap-unknown-option {an unknown option is refused} -body {
    matched::finger_cap -dir $dir -pitch 0.28
} -returnCodes error -match glob -result {matched::finger_cap: unknown option -pitch *}

# FACING LENGTH
test finger_cap-facing {the facing length is (fingers - 1) x (length - space)} -body {
    dict get [matched::finger_cap -dir $dir -name facing_base -fingers 8 -length 6.3 -space 0.14] facing_length
} -result 43.12

test finger_cap-facing-length {twice the facing length per pair doubles the facing length} -body {
    dict get [matched::finger_cap -dir $dir -name facing_long -fingers 8 -length 12.46 -space 0.14] facing_length
} -result 86.24

test finger_cap-facing-fingers {twice the gaps between fingers double the facing length} -body {
    dict get [matched::finger_cap -dir $dir -name facing_many -fingers 15 -length 6.3 -space 0.14] facing_length
} -result 86.24

# DRC
# The sign-off instance is drawn again here from the options of its script.
set channel [open [file join [file dirname [info script]] .. layout finger_cap.tcl]]
regexp -line {^matched::finger_cap\s+(.*)$} [read $channel] -> signoff_options
close $channel
set signoff [matched::finger_cap {*}$signoff_options -dir $dir -name finger_signoff]

set variants {
    finger_signoff {}
    finger_smallest {-fingers 2 -length 4.25}
    finger_largest {-fingers 16 -length 9.0}
    finger_least {-fingers 2 -length 1.0 -width 0.14 -space 0.14}
    finger_widest {-fingers 3 -length 2.0 -width 3.0 -space 0.5}
    finger_half_grid {-fingers 5 -length 3.0 -width 0.145 -space 0.145}
}
foreach {name options} $variants {
    if {$name ne "finger_signoff"} {
        matched::finger_cap -dir $dir -name $name {*}$options
    }
    test $name-drc "full DRC of $name finds nothing" -body {
        helpers::drc_count $name
    } -result 0
}

# EXTRACTION
# Signoff's LVS may refuse a cell with no device, so this extraction stands
# in for it. The substrate appears as Magic's VSUBS, which only the wiring's
# capacitors reach.
set netlist [helpers::extracted_netlist finger_signoff $dir 1]

test finger_cap-ports {the sign-off instance extracts to the ports A and B, in that order} -body {
    helpers::subckt_ports $netlist finger_signoff
} -result {A B}

test finger_cap-nets {A, B and the substrate are the only nodes} -body {
    finger_nodes $netlist finger_signoff
} -result {A B VSUBS}

test finger_cap-no-device {the sign-off instance holds no device} -body {
    lsearch -all -inline -regexp [split $netlist \n] {^[XMRDQ]}
} -result {}

test finger_cap-coupling {A couples to B within 10 % of the facing length times the sidewall rules} -body {
    set coupling [handcheck::between [finger_capacitors $netlist] A B]
    set estimate [expr {[dict get $signoff facing_length] * [handcheck::finger_coupling $tech 0.14]}]
    list [handcheck::finger_agrees $coupling $estimate] [expr {$coupling > 9e-15 && $coupling < 11e-15}]
} -result {1 1}

foreach {name low high} {finger_smallest 0.9e-15 1.1e-15 finger_largest 27e-15 33e-15} {
    test $name-value "$name couples A to B by [expr {$low * 1e15}] to [expr {$high * 1e15}] fF" -body {
        set coupling [handcheck::between [finger_capacitors [helpers::extracted_netlist $name $dir 1]] A B]
        expr {$coupling > $low && $coupling < $high}
    } -result 1
}

# SIDEWALL RULE
# Two wires 20 um long at the space of the fingers, one pair on each metal,
# couple exactly as the rule that the hand check reads.
foreach {layer rule} {metal1 {44 0.25} metal2 {50 0.3}} {
    set name finger_wires_$layer
    set previous [matched::start_cell sidewall $name]
    matched::rect $layer {0 0 20 0.3}
    matched::rect $layer {0 0.44 20 0.74}
    matched::finish_cell $name $dir [list A [list $layer {0 0 20 0.3}] B [list $layer {0 0.44 20 0.74}]] $previous

    test $name "two $layer wires 0.14 um apart couple by the kit's sidewall rule" -body {
        lassign [handcheck::sidewall_rule $tech $layer] value offset
        set coupling [handcheck::between [finger_capacitors [helpers::extracted_netlist $name $dir 1]] A B]
        list [list $value $offset] [handcheck::within $coupling [expr {$value * 1e-18 * 20 / (0.14 + $offset)}] 1e-4]
    } -result [list $rule 1]
}

cleanupTests
