source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set dir [helpers::workdir guard_ring]

# COVERAGE HELPER
test uncovered-full {two rectangles that tile the target leave nothing} -body {
    helpers::uncovered {{0 0 5 10} {5 0 10 10}} {0 0 10 10}
} -result {}

test uncovered-gap {a gap of one grid step between two rectangles is found} -body {
    helpers::uncovered {{0 0 5 10} {5.005 0 10 10}} {0 0 10 10}
} -result {5.0025 5.0000}

test uncovered-gap-either-order {the gap is found with the rectangles in the other order} -body {
    helpers::uncovered {{5.005 0 10 10} {0 0 5 10}} {0 0 10 10}
} -result {5.0025 5.0000}

test uncovered-short {a rectangle that stops one step short of the edge leaves the edge} -body {
    helpers::uncovered {{0 0 10 9.995}} {0 0 10 10}
} -result {5.0000 9.9975}

test uncovered-garbled {a rectangle that is no four numbers fails} -body {
    helpers::uncovered {{0 0 x 10}} {0 0 10 10}
} -returnCodes error -match glob -result {rectangle must hold four numbers*}

test uncovered-inside-out {an inside-out rectangle fails} -body {
    helpers::uncovered {{10 0 0 10}} {0 0 10 10}
} -returnCodes error -match glob -result {rectangle * is empty or inside out}

# RINGS
# Signoff's LVS refuses a schematic without devices, so these extractions
# stand in for it on the two rings.
foreach {type net layers} {
    p VSS {tap {psubdiff psubdiffcont} metal1 {metal1 viali}}
    n VDD {tap {nsubdiff nsubdiffcont} metal1 {metal1 viali} nwell nwell}
} {
    set name ring_$type
    set result [matched::guard_ring -dir $dir -name $name -type $type -box {0 0 10 10}]
    set netlist [helpers::extracted_netlist $name $dir]

    test guard_ring-$type-one-port "the $type ring extracts to the one port $net" -body {
        helpers::subckt_ports $netlist $name
    } -result $net

    test guard_ring-$type-no-device "the $type ring extracts to no device" -body {
        helpers::device_lines $netlist
    } -result {}

    foreach {what layer_list} $layers {
        set width [expr {$what eq "nwell" ? 0.96 : 0.6}]
        set inner [expr {$what eq "nwell" ? {0.18 0.18 9.82 9.82} : {0 0 10 10}}]
        test guard_ring-$type-closed-$what "the $type ring's $what is closed round the box" -body {
            helpers::ring_gaps [dict get $result file] $layer_list $inner $width
        } -result {}
    }
}

# The right side of this ring stops one grid step under the top side.
test guard_ring-gap-found {a ring with one side cut short shows a gap} -body {
    set path [file join [file dirname [info script]] cases ring_cut_side.mag]
    helpers::ring_gaps $path {psubdiff} {0 0 10 10} 0.6
} -result {{10.3000 9.9975}}

cleanupTests
