source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set dir [helpers::workdir plate_array]

# Capacitance of Magic's netlist between two nodes, in fF.
proc capacitance {netlist first second} {
    set scale {"" 1e15 a 1e-3 f 1 p 1e3}
    set total 0.0
    foreach line [split $netlist \n] {
        if {![string match C* $line]} continue
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afp]?)(\s|$)} $line -> a b value unit]
                || ![string is double -strict $value]} {
            error "capacitor not read: $line"
        }
        if {[lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set total [expr {$total + $value * [dict get $scale $unit]}]
        }
    }
    return $total
}

# CNY INSTANCE
# Two capacitors of 50 units of 4.5 um in the rows R, G, G, R.
set map [list [string repeat R 25] [string repeat G 25] [string repeat G 25] [string repeat R 25]]
set cny [matched::plate_array -dir $dir -name cny -width 4.5 -length 4.5 -map $map]
set netlist [helpers::extracted_netlist cny $dir 1]

test plate_array-drc {the CNY instance is clean in Magic's full DRC} -body {
    helpers::drc_count cny
} -result 0

test plate_array-units {50 units on each top net over BOTTOM, and every dummy of the ring shorted to BOTTOM} -body {
    helpers::mim_counts $netlist
} -result {{BOTTOM BOTTOM} 62 {G BOTTOM} 50 {R BOTTOM} 50}

test plate_array-ports {the ports are the groups in letter order and the bottom plates} -body {
    helpers::subckt_ports $netlist cny
} -result {G R BOTTOM}

test plate_array-pitch {the units sit at capm + 0.84 um both ways} -body {
    list [dict get $cny groups] [dict get $cny pitch]
} -result {{G R} {5.34 5.34}}

test plate_array-coupling {the two top nets couple by less than 0.1 fF} -body {
    expr {[capacitance $netlist G R] < 0.1}
} -result 1

test plate_array-wiring {the wiring of both top nets to BOTTOM is equal within 3 %} -body {
    set g [capacitance $netlist G BOTTOM]
    set r [capacitance $netlist R BOTTOM]
    expr {$g > 0.0 && $r > 0.0 && abs($g - $r) <= 0.03 * ($g + $r) / 2.0}
} -result 1

cleanupTests
