source [file join [file dirname [info script]] helpers.tcl]
source [bench_helpers::path benches cny.tcl]
namespace import tcltest::test

# RUNS
# The cny bench at tt on the netlists that signoff extracts, once as it is
# and once with 5 fF between VR and VG, and the two decks of the hand values.
set cells [list [bench_helpers::path build extracted cny.spice] [bench_helpers::path build extracted comparator.spice]]
set vref 1.2

proc bench_figures {name deck} {
    global cells
    set dir [bench_helpers::workdir $name]
    handcheck::run_deck $deck $cells $dir
    return [handcheck::figures [cny::report [cny::figures [file join $dir cny.txt] [lindex $cells 0]]]]
}

proc coupled_deck {} {
    set text [bench_helpers::read_file [bench_helpers::path benches cny.sp]]
    if {![regsub -line {^(xdut vr vg vm .*)$} $text "cmutual vr vg 5f\n\\1" text]} {
        error "benches/cny.sp has no xdut line"
    }
    return [bench_helpers::write cny_coupled.sp $text]
}

set plain [bench_figures cny_plain [bench_helpers::path benches cny.sp]]
set coupled [bench_figures cny_coupled [coupled_deck]]
set gain [handcheck::figure $plain gain_y]
set levels [handcheck::figure $plain v_minus_mv]
set vg1 [expr {[lindex $levels 0] * 1e-3 / $gain}]

set charge_dir [bench_helpers::workdir cny_charge]
handcheck::run_deck [bench_helpers::path tests cases cny_charge.sp] $cells $charge_dir 1.8 [list VG1 $vg1]
lassign [handcheck::gain_by_charge [file join $charge_dir charge.txt] $vg1] hand_gain capacitance_vr

set r_output [handcheck::run_deck [bench_helpers::path tests cases cny_r_charge.sp] {} [bench_helpers::workdir cny_r_charge]]
if {![regexp -line {^r_charge\s+=\s+(\S+)} $r_output -> r_charge]} {
    error "cny_r_charge.sp printed no r_charge"
}

# SECOND CALCULATIONS
test cny-halving-by-hand "halving_block_lsb equals the figure worked from the printed levels and gain_y" -body {
    set hand [handcheck::halving_by_hand $levels $gain $vref]
    set printed [handcheck::figure $plain halving_block_lsb]
    list [handcheck::within $printed $hand 0 2e-4] [handcheck::within [expr {2 * $printed}] $hand 0 2e-4]
} -result {1 0}

test cny-gain-by-charge "gain_y agrees within 0.05 % with the charges of VG and VM from a second simulation" -body {
    handcheck::within $gain $hand_gain 5e-4
} -result 1

test cny-r-step "c_r_level_lsb agrees within 30 % with R's drain charge and the R_B wiring over the capacitance of VR" -body {
    set netlist [bench_helpers::read_file [lindex $cells 0]]
    set wiring [handcheck::between [handcheck::capacitors $netlist [handcheck::mim_constants $::env(PDK_ROOT)]] VR R_B]
    set hand [handcheck::r_step $r_charge $wiring 1.8 $capacitance_vr $vref]
    set printed [handcheck::figure $plain c_r_level_lsb]
    list [handcheck::within $printed $hand 0.3] [handcheck::within [expr {-$printed}] $hand 0.3]
} -result {1 0}

test cny-coupling-step "5 fF from VR to VG moves level 2 on C_G by the hand value within 20 %" -body {
    set moved [expr {([lindex [handcheck::figure $coupled v_minus_mv] 1] - [lindex $levels 1]) * 1e-3 / $gain / ($vref / 1024.0)}]
    set hand [handcheck::coupling_step 5e-15 $capacitance_vr $vref]
    list [handcheck::within [expr {-$moved}] $hand 0.2] [handcheck::within $moved $hand 0.2] [handcheck::within [expr {-$moved}] [expr {2 * $hand}] 0.2]
} -result {1 0 0}

test cny-coupling-read "the coupling read from the netlist grows by 5 fF with a 5 fF capacitor added inside cny" -body {
    set text [bench_helpers::read_file [lindex $cells 0]]
    if {![regsub -line {^(\.ends cny.*|\.ends)$} $text "Cadded VR VG 5e-15\n\\1" text]} {
        error "no .ends in the cny netlist"
    }
    set added [cny::coupling [bench_helpers::write cny_added.spice $text]]
    handcheck::within [expr {$added - [cny::coupling [lindex $cells 0]]}] 5e-15 1e-6
} -result 1

# PROCEDURES
test cny-halving-by-hand-count "nine printed levels fail" -body {
    handcheck::halving_by_hand [lrange $levels 0 8] $gain $vref
} -returnCodes error -result {9 levels printed, expected 10}

test cny-coupling-step-value "5 fF on 2.16 pF at V_REF 1.2 V is 0.592 LSB by hand" -body {
    format %.3f [handcheck::coupling_step 5e-15 2.1625e-12 1.2]
} -result 0.592

test cny-gain-by-charge-never "a closed copy that never takes the open copy's charge fails" -body {
    set path [bench_helpers::write never_charge.txt "time v(vg_open) q_open q_vr v(vg_closed) q_closed\n0 0 0 0 0 0\n1e-6 0.6 1e-12 1e-12 0.6 0.5e-12\n"]
    handcheck::gain_by_charge $path 0.6
} -returnCodes error -match glob -result {*never takes*}

test cny-gain-by-charge-garbled "a garbled charge file fails" -body {
    set path [bench_helpers::write garbled_charge.txt "time v(vg_open) q_open q_vr v(vg_closed) q_closed\n0 0 0 0 0 0\n1e-6 0.6 1e-12 1e-12 0.6 x\n"]
    handcheck::gain_by_charge $path 0.6
} -returnCodes error -match glob -result {*garbled_charge.txt: garbled line 3: *}

tcltest::cleanupTests
