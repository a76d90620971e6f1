source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::test

# The benches run here at tt, 27 C and 1.8 V on the netlists that signoff
# extracts, and are held against hand calculations from those netlists.
set mim [handcheck::mim_constants $env(PDK_ROOT)]
set vdd 1.8

# Top-plate steps and the signed ratio error of a cap_array netlist by hand:
# each step is the supply times the group's share of the top plate's total.
proc hand_cap_ratio {netlist} {
    global mim vdd
    set capacitors [handcheck::capacitors [bench_helpers::read_file $netlist] $mim]
    set group_a [handcheck::between $capacitors TOP A]
    set group_b [handcheck::between $capacitors TOP B]
    set total [handcheck::between $capacitors TOP]
    return [list [expr {1000 * $vdd * $group_a / $total}] [expr {1000 * $vdd * $group_b / $total}] \
        [expr {($group_a / $group_b - 1) * 1e6}]]
}

proc cap_ratio_agrees {netlist name} {
    set figures [bench_helpers::run {benches cap_ratio.sp} $netlist $name]
    lassign [hand_cap_ratio [bench_helpers::path {*}$netlist]] step_a step_b signed
    set bench_signed [handcheck::figure $figures signed_error_ppm]
    list [handcheck::within [handcheck::figure $figures step_a_mv] $step_a 1e-5] \
        [handcheck::within [handcheck::figure $figures step_b_mv] $step_b 1e-5] \
        [handcheck::within $bench_signed $signed 1e-4 0.05] \
        [handcheck::within [handcheck::figure $figures error_ppm] [expr {abs($signed)}] 1e-4 0.05]
}

# CAP RATIO
test cap-ratio-signoff-cell "cap_ratio on the extracted cap_array agrees with the hand calculation" -body {
    cap_ratio_agrees {build extracted cap_array.spice} cap_ratio_cell
} -result {1 1 1 1}

# A swapped group flips the sign here, and a factor of 2 moves every step.
test cap-ratio-skewed "cap_ratio on a case where A has 1 fF more than B agrees with the hand calculation" -body {
    cap_ratio_agrees {tests cases cap_array_skewed.spice} cap_ratio_skewed
} -result {1 1 1 1}

test cap-ratio-skewed-sign "the skewed case reads A larger than B, by about 24,000 ppm" -body {
    set figures [bench_helpers::run {benches cap_ratio.sp} {tests cases cap_array_skewed.spice} cap_ratio_sign]
    set signed [handcheck::figure $figures signed_error_ppm]
    expr {$signed > 23900 && $signed < 24100}
} -result 1

# With A and B exchanged in the subcircuit's ports, B is the larger group and
# the magnitude must still come out positive.
test cap-ratio-skewed-reversed "the skewed case with its groups exchanged reads B larger, and error_ppm is the magnitude" -body {
    set text [bench_helpers::read_file [bench_helpers::path tests cases cap_array_skewed.spice]]
    set text [string map {".subckt cap_array TOP A B " ".subckt cap_array TOP B A "} $text]
    set netlist [bench_helpers::write cap_array_reversed.spice $text]
    set figures [bench_helpers::run {benches cap_ratio.sp} [list $netlist] cap_ratio_reversed]
    set signed [handcheck::figure $figures signed_error_ppm]
    list [expr {$signed > -23500 && $signed < -23350}] [handcheck::within [handcheck::figure $figures error_ppm] [expr {-$signed}] 1e-6]
} -result {1 1}

# SWITCH RESISTANCE
test switch-resistance-levels "switch_resistance prints one on-resistance at each level from 0 to 1.2 V" -body {
    set figures [bench_helpers::run {benches switch_resistance.sp} {build extracted transmission_gate.spice} switch_levels]
    list [llength [handcheck::figure $figures ron_ohm]] [lmap level [handcheck::figure $figures level_v] {format %.2f $level}]
} -result {13 {0.00 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20}}

# At 0.6 V the operating point's currents give R = 10 mV / I by hand.
test switch-resistance-hand "ron_ohm at 0.6 V agrees with 10 mV over the DC current of a separate operating point" -body {
    set bench [bench_helpers::run {benches switch_resistance.sp} {build extracted transmission_gate.spice} switch_bench]
    set point [bench_helpers::run {tests cases switch_point.sp} {build extracted transmission_gate.spice} switch_point]
    set into_a [handcheck::figure $point into_a]
    set out_of_b [handcheck::figure $point out_of_b]
    set hand [expr {0.010 / $into_a}]
    set index [lsearch -exact [lmap level [handcheck::figure $bench level_v] {format %.2f $level}] 0.60]
    list [handcheck::within [handcheck::figure $point across] 0.010 1e-9] \
        [handcheck::within $out_of_b $into_a 1e-6] \
        [handcheck::within [lindex [handcheck::figure $bench ron_ohm] $index] $hand 1e-5]
} -result {1 1 1}

tcltest::cleanupTests
