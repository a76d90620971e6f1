source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::*

set dir [helpers::workdir cap_array]

# A map with unequal groups, so that a group drawn under the other's name
# shows in the counts.
set ring_map {BBBB BAAB BAAB BBBB}

foreach {order ports} {{A B} {TOP A B DUMMY_TOP DUMMY_BOTTOM} {B A} {TOP B A DUMMY_TOP DUMMY_BOTTOM}} {
    set name count_[join $order ""]
    matched::cap_array -dir $dir -name $name -groups $order -map $ring_map
    set netlist [helpers::extracted_netlist $name $dir]

    test cap_array-counts-[join $order ""] "units per group in the extracted netlist, groups {$order}" -body {
        helpers::mim_counts $netlist
    } -result {{DUMMY_TOP DUMMY_BOTTOM} 20 {TOP A} 4 {TOP B} 12}

    test cap_array-ports-[join $order ""] "port order follows -groups {$order}" -body {
        helpers::subckt_ports $netlist $name
    } -result $ports
}

test cap_array-core-dummies {a dummy inside the core shares the top plate and has its bottom plate on DUMMY_BOTTOM} -body {
    matched::cap_array -dir $dir -name core_dummy -map {B.B .A. B.B}
    helpers::mim_counts [helpers::extracted_netlist core_dummy $dir]
} -result {{DUMMY_TOP DUMMY_BOTTOM} 16 {TOP A} 1 {TOP B} 4 {TOP DUMMY_BOTTOM} 4}

test cap_array-three-groups {three groups each get their own bottom-plate net} -body {
    matched::cap_array -dir $dir -name three -groups {C A B} -map {ABCBA BCACB ABCBA}
    helpers::mim_counts [helpers::extracted_netlist three $dir]
} -result {{DUMMY_TOP DUMMY_BOTTOM} 20 {TOP A} 5 {TOP B} 6 {TOP C} 4}

test cap_array-signoff-map {the sign-off instance has two groups of 8 in a 4 x 4 core} -body {
    matched::cap_array -dir $dir -name signoff_map -groups {A B} -map {ABAB BABA ABAB BABA}
    helpers::mim_counts [helpers::extracted_netlist signoff_map $dir]
} -result {{DUMMY_TOP DUMMY_BOTTOM} 20 {TOP A} 8 {TOP B} 8}

cleanupTests
