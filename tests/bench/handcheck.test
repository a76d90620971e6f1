source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::test

# FIGURES
set run_output {
Circuit: * cap_ratio
No. of Data Rows : 501
before_a            =  0.000000e+00
ron_ohm = 1.405295861e+02
level_v = 1.000000000e-01
ron_ohm = 1.412000000e+02
}

test figures-read "names and values of a run, repeated names kept in order" -body {
    set figures [handcheck::figures $run_output]
    list [handcheck::figure $figures before_a] [handcheck::figure $figures ron_ohm]
} -result {0.000000e+00 {1.405295861e+02 1.412000000e+02}}

test figures-garbled "a figure line without a number fails" -body {
    handcheck::figures "ron_ohm = 1.2.3\n"
} -returnCodes error -result {figure ron_ohm has no number: '1.2.3'}

test figures-empty "output with no figure fails" -body {
    handcheck::figures "Circuit: * nothing\nNo. of Data Rows : 1\n"
} -returnCodes error -result {the output holds no figure}

test figures-missing "a figure that was not printed fails" -body {
    handcheck::figure [handcheck::figures "level_v = 0.1\n"] ron_ohm
} -returnCodes error -result {figure ron_ohm was not printed}

# KIT PARAMETERS
test kit-parameter-corner "a parameter with a corner term reads at corner_factor 1" -body {
    set path [bench_helpers::write kit_corner.spice ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"]
    handcheck::within [handcheck::kit_parameter $path sw_cap_mim_ca] 2.23e-15 1e-12
} -result 1

test kit-parameter-plain "a plain parameter reads as written" -body {
    set path [bench_helpers::write kit_plain.spice ".param sw_cap_mim_dw = 1.5e-07\n"]
    handcheck::kit_parameter $path sw_cap_mim_dw
} -result 1.5e-07

test kit-parameter-garbled "a parameter that is no number fails" -body {
    set path [bench_helpers::write kit_garbled.spice ".param sw_cap_mim_ca = {2e-15+corner_factor*x}\n"]
    handcheck::kit_parameter $path sw_cap_mim_ca
} -returnCodes error -match glob -result {sw_cap_mim_ca in * is not a number: *}

test kit-parameter-absent "a parameter that the file does not set fails" -body {
    set path [bench_helpers::write kit_absent.spice ".param sw_cap_mim_dw = 1.5e-07\n"]
    handcheck::kit_parameter $path sw_cap_mim_ca
} -returnCodes error -match glob -result {* sets no sw_cap_mim_ca}

test kit-parameter-missing-file "a missing model file fails" -body {
    handcheck::kit_parameter [bench_helpers::path build test bench none.spice] sw_cap_mim_ca
} -returnCodes error -match glob -result {couldn't open *}

# CAPACITORS OF A NETLIST
# Units of 3 um grow to 3.15 um on each side: 2 fF/um2 x 9.9225 um2 = 19.845 fF.
set skewed [bench_helpers::read_file [bench_helpers::path tests cases cap_array_skewed.spice]]

test capacitors-groups "group capacitances of the skewed case by hand" -body {
    set capacitors [handcheck::capacitors $skewed {2e-15 0.15}]
    list [handcheck::within [handcheck::between $capacitors TOP A] 42.69e-15 1e-12] \
        [handcheck::within [handcheck::between $capacitors TOP B] 41.69e-15 1e-12] \
        [handcheck::within [handcheck::between $capacitors TOP] 89.38e-15 1e-12] \
        [handcheck::within [handcheck::between $capacitors A B] 5e-15 1e-12]
} -result {1 1 1 1}

test capacitors-order "a capacitor counts whichever node is written first" -body {
    set capacitors [handcheck::capacitors "Cw0 A TOP 1e-15\nCw1 TOP A 2e-15\n" {2e-15 0.15}]
    list [handcheck::within [handcheck::between $capacitors TOP A] 3e-15 1e-12] \
        [handcheck::within [handcheck::between $capacitors A TOP] 3e-15 1e-12]
} -result {1 1}

test capacitors-unsized-mim "a MIM unit without a width fails" -body {
    handcheck::capacitors "X0 TOP A sky130_fd_pr__cap_mim_m3_1 l=3\n" {2e-15 0.15}
} -returnCodes error -result {MIM unit without a size: X0 TOP A sky130_fd_pr__cap_mim_m3_1 l=3}

test capacitors-garbled "a capacitor with a garbled value fails" -body {
    handcheck::capacitors "Cw0 A TOP 1e-15\nCw1 A B 3.3f\n" {2e-15 0.15}
} -returnCodes error -result {capacitor not read: Cw1 A B 3.3f}

test capacitors-none "a netlist with no capacitor fails" -body {
    handcheck::capacitors ".subckt x A\n.ends\n" {2e-15 0.15}
} -returnCodes error -result {the netlist holds no capacitor}

# AGREEMENT
test within-limit "a relative difference just inside the tolerance agrees, above and below" -body {
    list [handcheck::within 100.0099 100.0 1e-4] [handcheck::within 99.9901 100.0 1e-4]
} -result {1 1}

test within-past "a relative difference just past the tolerance disagrees, above and below" -body {
    list [handcheck::within 100.0101 100.0 1e-4] [handcheck::within 99.9899 100.0 1e-4]
} -result {0 0}

test within-absolute "the absolute allowance adds to the relative one" -body {
    list [handcheck::within 0.049 0.0 1e-4 0.05] [handcheck::within -0.051 0.0 1e-4 0.05]
} -result {1 0}

# RUNS
test run-missing-netlist "a run on a missing netlist fails" -body {
    handcheck::run_deck [bench_helpers::path benches cap_ratio.sp] [bench_helpers::path build test bench none.spice] [bench_helpers::workdir missing]
} -returnCodes error -match glob -result {cannot read *none.spice}

test run-ngspice-error "a deck that ngspice refuses fails" -body {
    set deck [bench_helpers::write broken.sp "broken deck\nxdut top a b dtop dbot no_such_cell\n.control\nop\n.endc\n.end\n"]
    handcheck::run_deck $deck [bench_helpers::path tests cases cap_array_skewed.spice] [bench_helpers::workdir broken]
} -returnCodes error -match glob -result {ngspice failed on broken.sp: *}

tcltest::cleanupTests
