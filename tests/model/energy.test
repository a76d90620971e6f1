source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::test

# TWO BITS BY HAND
# Conventional, one array of 2, 1 and 1 Cu, bottom plates at ground after the
# hold. The 2 Cu bit goes up and lifts the top plate by 1/2, so V_REF gives
# 2 (1 - 1/2) = 1. If bit 1 stays, the 1 Cu bit goes up and lifts the top by
# 1/4: the 2 Cu gives back 2/4 and the 1 Cu takes 1 - 1/4, so 0.25 in all.
# If bit 1 drops, the 2 Cu goes down as the 1 Cu goes up, the top falls by
# 1/4, and only the 1 Cu draws, 1 + 1/4. Codes 0 and 1 cost 2.25, 2 and 3 cost 1.25.
test energy-conventional-2bit "conventional scheme, 2 bits, per code by hand" -body {
    lmap code {0 1 2 3} {energy::conventional $code 2}
} -result {2.25 2.25 1.25 1.25}

# The negative array switches for the complementary code, so every code
# costs 2.25 + 1.25.
test energy-conventional-differential-2bit "conventional scheme, two arrays, 2 bits" -body {
    lmap code {0 1 2 3} {energy::conventional_differential $code 2}
} -result {3.5 3.5 3.5 3.5}

# Split threshold, CNX of 1 Cu for bit 1 and the terminating unit. Bit 1 at 1
# sends its 1 Cu to ground, the top falls by 1/2 and the terminating unit
# draws 1/2 (equation 5: C_T2 = 1 Cu, V_X rises by V_REF/2). Bit 1 at 0
# switches nothing, and bit 2 never switches.
test energy-cnx-2bit "split-threshold CNX, 2 bits, per code by hand" -body {
    lmap code {0 1 2 3} {energy::cnx $code 2}
} -result {0.0 0.0 0.5 0.5}

test energy-cnx-equation5-2bit "equation 5 of the reference, 2 bits" -body {
    lmap code {0 1 2 3} {energy::cnx_equation5 $code 2}
} -result {0.0 0.0 0.5 0.5}

# C_R of 3 Cu: 3 from 0 V by the reference's count, 3 (1 - 1/4) in steady state
test energy-cny-2bit "CNY, both conventions" -body {
    list [energy::cny 2 3 reference] [energy::cny 2 3 steady]
} -result {3.0 2.25}

test energy-set-and-down-2bit "set and down, 2 bits: one 1 Cu goes down on one side" -body {
    lmap code {0 1 2 3} {energy::set_and_down $code 2}
} -result {0.5 0.5 0.5 0.5}

# A down transition that drew from V_REF, or an up one that did not, would
# change these two steps.
test energy-step-directions "one step each way on a 1 and 1 Cu array" -body {
    list [energy::step {1 1} {0 0} {1 0}] [energy::step {1 1} {1 0} {0 0}] \
        [energy::step {1 1} {1 0} {0 1}] [energy::step {1 1} {1 1} {1 0}]
} -result {0.5 0.0 1.0 0.5}

# TEN BITS
test energy-cnx-equation5-every-code "the charge model agrees with equation 5 at every code" -body {
    set worst 0.0
    for {set code 0} {$code < 1024} {incr code} {
        set worst [expr {max($worst, abs([energy::cnx $code 10] - [energy::cnx_equation5 $code 10]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test energy-closed-form "two simulated arrays agree with the closed form, 2 to 10 bits" -body {
    set result {}
    foreach bits {2 3 4 6 8 10} {
        set sum 0.0
        for {set code 0} {$code < (1 << $bits)} {incr code} {
            set sum [expr {$sum + [energy::conventional_differential $code $bits]}]
        }
        lappend result [model_helpers::near [expr {$sum / (1 << $bits)}] [energy::conventional_closed_form $bits] 1e-9]
    }
    set result
} -result {1 1 1 1 1 1}

test energy-10bit-means "the means for 10 bits and C_Y = 50 Cu" -body {
    set figures [dict get [energy::figures 10 50] figures]
    lmap key {conventional_one_array conventional_two_arrays cnx split_threshold split_threshold_steady set_and_down} {
        format %.3f [dict get $figures $key]
    }
} -result {681.667 1363.334 127.750 177.750 177.701 255.500}

# BAD INPUT
test energy-code-outside "a code outside the range is refused" -body {
    energy::cnx 4 2
} -returnCodes error -result "energy: code '4' is not a whole number from 0 to 3"

test energy-code-negative "a negative code is refused" -body {
    energy::conventional -1 2
} -returnCodes error -result "energy: code '-1' is not a whole number from 0 to 3"

test energy-code-garbled "a code that is no number is refused" -body {
    energy::conventional 2x 2
} -returnCodes error -result "energy: code '2x' is not a whole number from 0 to 3"

test energy-command-bad-option "the command refuses an unknown option" -body {
    model_helpers::run energy.tcl -bit 10
} -result {1 {energy: unknown option '-bit' (-bits, -cy, -table, -plot)}}

test energy-command-bad-cy "the command refuses a C_Y that is no number" -body {
    model_helpers::run energy.tcl -cy fifty
} -result {1 {energy: -cy must be a positive number of unit capacitors}}

# Three bits, codes 0 and 7. Conventional, array 4, 2, 1, 1: code 0 costs
# 2 + 2.5 + 1.125 and code 7 costs 2 + 0.5 + 0.125. CNX 2, 1, 1: code 7
# costs 1 + 0.25 by equation 5. Set and down: 1 + 0.25 on one side.
test energy-command-table "the command writes one row a code" -body {
    set path [file join $model_helpers::work energy_3bit.csv]
    file mkdir $model_helpers::work
    lassign [model_helpers::run energy.tcl -bits 3 -cy 2 -table $path] status output
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [llength $lines] [lindex $lines 2] [lindex $lines end]
} -result {0 10 0,5.625,8.25,0,2,2,1.25 7,2.625,8.25,1.25,2,3.25,1.25}

tcltest::cleanupTests
