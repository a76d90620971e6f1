source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::test

set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set signoff_sizes [handcheck::finger_sizes [bench_helpers::path layout finger_cap.tcl]]

# SIGN-OFF CELL
test finger-value-signoff-cell "finger_value on the extracted finger_cap agrees with the hand estimate and the extracted capacitors" -body {
    set figures [bench_helpers::run {benches finger_value.sp} {build extracted finger_cap.spice} finger_value_cell]
    handcheck::finger_value $figures [bench_helpers::path build extracted finger_cap.spice] $tech $signoff_sizes
} -result {1 1}

test finger-value-charge "the printed charge is the capacitance times the step" -body {
    set figures [bench_helpers::run {benches finger_value.sp} {build extracted finger_cap.spice} finger_value_cell]
    set step [handcheck::figure $figures step_v]
    list [handcheck::within $step 1.8 1e-6] \
        [handcheck::within [handcheck::figure $figures charge_fc] [expr {[handcheck::figure $figures capacitance_ff] * $step}] 1e-6]
} -result {1 1}

# SIZES AND RULES
test finger-sizes-signoff "the sign-off script's sizes face over 7 x (6.3 - 0.14) um" -body {
    handcheck::within [handcheck::finger_facing $signoff_sizes] 43.12 1e-9
} -result 1

test finger-sizes-garbled "a script whose -length is no number fails" -body {
    set script [bench_helpers::write finger_garbled.tcl "matched::finger_cap -name f -fingers 8 -length 6.3um -space 0.14\n"]
    handcheck::finger_sizes $script
} -returnCodes error -result {finger_garbled.tcl gives no number for -length}

test finger-sizes-none "a script that draws no finger capacitor fails" -body {
    set script [bench_helpers::write finger_none.tcl "matched::unit_cap -name unit_cap\n"]
    handcheck::finger_sizes $script
} -returnCodes error -result {finger_none.tcl draws no finger capacitor}

# The kit's corner variants carry smaller values (35.6 aF for metal1), which
# must not be read.
test finger-rules-nominal "the nominal sidewall rules of metal1 and metal2 are read from the kit's tech file" -body {
    list [handcheck::sidewall_rule $tech metal1] [handcheck::sidewall_rule $tech metal2]
} -result {{44 0.25} {50 0.3}}

test finger-coupling-hand "coupling at 0.14 um is 44 / 0.39 + 50 / 0.44 aF per um" -body {
    handcheck::within [handcheck::finger_coupling $tech 0.14] [expr {(44 / 0.39 + 50 / 0.44) * 1e-18}] 1e-12
} -result 1

test finger-rule-garbled "a sidewall rule line with a garbled value fails" -body {
    set path [bench_helpers::write finger_garbled.tech "extract\nvariants (),(orig),(si)\n defaultsidewall allm1 metal1 44a 0.25\n"]
    handcheck::sidewall_rule $path metal1
} -returnCodes error -result {sidewall rule for metal1 not read: defaultsidewall allm1 metal1 44a 0.25}

test finger-rule-short "a sidewall rule line without its value fails" -body {
    set path [bench_helpers::write finger_short.tech "extract\nvariants (),(orig),(si)\n defaultsidewall allm2 metal2\n"]
    handcheck::sidewall_rule $path metal2
} -returnCodes error -result {sidewall rule for metal2 not read: defaultsidewall allm2 metal2}

test finger-rule-missing "a tech file with no metal2 sidewall rule fails" -body {
    set path [bench_helpers::write finger_missing.tech "extract\nvariants (),(orig),(si)\n defaultsidewall allm1 metal1 44 0.25\n"]
    handcheck::finger_coupling $path 0.14
} -returnCodes error -result {finger_missing.tech has no nominal sidewall rule for metal2}

test finger-rule-corner-only "a rule given only for a corner variant is missing" -body {
    set path [bench_helpers::write finger_corner.tech "extract\nvariants (hrhc),(lrhc)\n defaultsidewall allm1 metal1 37.6 0.14\n"]
    handcheck::sidewall_rule $path metal1
} -returnCodes error -result {finger_corner.tech has no nominal sidewall rule for metal1}

test finger-rule-twice "two nominal rules for one metal fail" -body {
    set path [bench_helpers::write finger_twice.tech "variants ()\n defaultsidewall allm1 metal1 44 0.25\nvariants *\n defaultsidewall allm1 metal1 40 0.25\n"]
    handcheck::sidewall_rule $path metal1
} -returnCodes error -result {finger_twice.tech has 2 nominal sidewall rules for metal1}

# AGREEMENT
test finger-agrees-inside "a difference just inside 10 % agrees, above and below" -body {
    list [handcheck::finger_agrees 10.999e-15 10e-15] [handcheck::finger_agrees 9.001e-15 10e-15]
} -result {1 1}

test finger-agrees-past "a difference just past 10 % disagrees, above and below" -body {
    list [handcheck::finger_agrees 11.001e-15 10e-15] [handcheck::finger_agrees 8.999e-15 10e-15]
} -result {0 0}

test finger-value-off-extraction "a bench figure that differs from the extracted capacitors is flagged" -body {
    set netlist [bench_helpers::write finger_off.spice ".subckt finger_cap A B\nCw0 A B 1.2e-14\nCw1 A untied_substrate 1e-15\n.ends finger_cap\n"]
    handcheck::finger_value [dict create capacitance_ff 10.0] $netlist $tech $signoff_sizes
} -result {1 0}

test finger-value-missing-netlist "a missing extracted netlist fails" -body {
    handcheck::finger_value [dict create capacitance_ff 10.0] [bench_helpers::path build test bench none.spice] $tech $signoff_sizes
} -returnCodes error -match glob -result {cannot read *none.spice}

test finger-value-not-printed "a run that printed no capacitance fails" -body {
    handcheck::finger_value [handcheck::figures "charge_fc = 18.06\n"] [bench_helpers::path build extracted finger_cap.spice] $tech $signoff_sizes
} -returnCodes error -result {figure capacitance_ff was not printed}

test finger-value-run-missing-netlist "a bench run on a missing netlist fails" -body {
    handcheck::run_deck [bench_helpers::path benches finger_value.sp] [bench_helpers::path build test bench none.spice] [bench_helpers::workdir finger_missing]
} -returnCodes error -match glob -result {cannot read *none.spice}

tcltest::cleanupTests
