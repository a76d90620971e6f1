source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::test

# The bench wires its sources to the ports by position, so the hand weights
# are taken in port order too. Reversing the groups' ports in the netlist
# then changes what the bench reads, and the hand check must follow it.
set mim [handcheck::mim_constants $env(PDK_ROOT)]
set letters {a b c d e f}
set nominal {32 16 8 4 2 1}
set extracted [bench_helpers::path build extracted binary_array.spice]

proc bench_weights {figures} {
    global letters
    return [lmap letter $letters {handcheck::figure $figures weight_$letter}]
}

proc weights_agree {bench hand} {
    return [lmap measured $bench expected $hand {handcheck::within $measured $expected 1e-5}]
}

proc largest_error {weights} {
    global nominal
    return [tcl::mathfunc::max {*}[lmap weight $weights expected $nominal {expr {abs($weight - $expected)}}]]
}

set native_text [bench_helpers::read_file $extracted]
set reversed_text [regsub -line {^(\.subckt binary_array TOP) A B C D E F G } $native_text {\1 G F E D C B A }]
set reversed [bench_helpers::write binary_array_reversed.spice $reversed_text]

# SIGN-OFF CELL
test binary-weights-cell "binary_weights on the extracted binary_array agrees with the group capacitances of its netlist" -body {
    set figures [bench_helpers::run {benches binary_weights.sp} {build extracted binary_array.spice} binary_weights_cell]
    set hand [lrange [handcheck::group_weights $native_text binary_array $mim 7] 0 5]
    list {*}[weights_agree [bench_weights $figures] $hand] \
        [handcheck::within [handcheck::figure $figures error_cu] [largest_error $hand] 1e-4 1e-5]
} -result {1 1 1 1 1 1 1}

test binary-weights-cell-signs "the signed errors are the weights less 2^k" -body {
    set figures [bench_helpers::run {benches binary_weights.sp} {build extracted binary_array.spice} binary_weights_cell]
    lmap letter $letters expected $nominal {
        handcheck::within [handcheck::figure $figures error_$letter] \
            [expr {[handcheck::figure $figures weight_$letter] - $expected}] 1e-6 1e-7
    }
} -result {1 1 1 1 1 1}

# REVERSED PORTS
test binary-weights-reversed "with the groups' ports reversed, the bench and the hand check both read the termination first" -body {
    set figures [bench_helpers::run {benches binary_weights.sp} [list $reversed] binary_weights_reversed]
    set hand [lrange [handcheck::group_weights $reversed_text binary_array $mim 7] 0 5]
    list {*}[weights_agree [bench_weights $figures] $hand] \
        [handcheck::within [handcheck::figure $figures weight_a] [expr {1.0 / 32}] 0.01]
} -result {1 1 1 1 1 1 1}

# A hand check that ignored the port order, or a weight off by a factor of
# 2, must not pass.
test binary-weights-swap-caught "the reversed run is far from the hand weights of the native order" -body {
    set figures [bench_helpers::run {benches binary_weights.sp} [list $reversed] binary_weights_reversed]
    set hand [lrange [handcheck::group_weights $native_text binary_array $mim 7] 0 5]
    weights_agree [bench_weights $figures] $hand
} -result {0 0 0 0 0 0}

test binary-weights-factor-caught "hand weights doubled do not agree with the bench" -body {
    set figures [bench_helpers::run {benches binary_weights.sp} {build extracted binary_array.spice} binary_weights_cell]
    set hand [lrange [handcheck::group_weights $native_text binary_array $mim 7] 0 5]
    weights_agree [bench_weights $figures] [lmap weight $hand {expr {2 * $weight}}]
} -result {0 0 0 0 0 0}

# HAND WEIGHTS
set small {* Hand-written three-group case
.subckt trio TOP A B C D
X0 TOP A sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 TOP A sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X2 TOP B sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 A TOP 1e-15
Cw1 C TOP 2e-15
.ends trio
}

# A unit is 2 fF/um2 over 3.15 um squared, 19.845 fF, so A holds 40.69 fF
# with its 1 fF of wiring and B 19.845 fF.
test group-weights-by-hand "weights of a hand-written case, the last group the reference" -body {
    lmap weight [handcheck::group_weights $small trio {2e-15 0.15} 2] {format %.6f $weight}
} -result {2.050391 1.000000}

test group-weights-order "the same case with the groups in the other order" -body {
    lmap weight [handcheck::group_weights [string map {"trio TOP A B" "trio TOP B A"} $small] trio {2e-15 0.15} 2] {format %.6f $weight}
} -result {0.487712 1.000000}

test group-weights-no-subckt "a netlist without the subcircuit fails" -body {
    handcheck::group_weights $small binary_array {2e-15 0.15} 2
} -returnCodes error -result {the netlist has no subcircuit binary_array}

test group-weights-few-ports "more groups than ports fails" -body {
    handcheck::group_weights $small trio {2e-15 0.15} 5
} -returnCodes error -result {trio has 5 ports, fewer than the top plate and 5 groups}

test group-weights-empty-reference "a reference group with no capacitance to the top plate fails" -body {
    handcheck::group_weights $small trio {2e-15 0.15} 4
} -returnCodes error -result {group D of trio has no capacitance to TOP}

test group-weights-garbled "a capacitor line without a value fails" -body {
    handcheck::group_weights [string map {"Cw1 C TOP 2e-15" "Cw1 C TOP two"} $small] trio {2e-15 0.15} 3
} -returnCodes error -result {capacitor not read: Cw1 C TOP two}

tcltest::cleanupTests
