source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::test

proc levels_file {name levels} {
    model_helpers::write $name "[join $levels \n]\n"
}

# Ideal 10-bit converter on V_REF = 1.2 V, with changes given as a dict of
# record names to values.
proc converter_file {name {changes {}}} {
    set records [dict create vref 1.2 a_x 1.0 a_y 1.0]
    for {set i 1} {$i <= 9} {incr i} {
        dict set records "weight $i" [expr {1.2 / (1 << $i)}]
    }
    for {set i 1} {$i <= 10} {incr i} {
        dict set records "level $i" [expr {1.2 / (1 << $i)}]
        dict set records "offset $i" 0.0
    }
    set records [dict merge $records $changes]
    set text ""
    dict for {key value} $records {
        if {$value ne "-"} {
            append text "$key $value\n"
        }
    }
    model_helpers::write $name $text
}

proc figures_of {output} {
    list [model_helpers::figure $output dnl_lsb] [model_helpers::figure $output inl_lsb] \
        [model_helpers::figure $output halving_lsb]
}

# HAND-MADE THREE BITS
# Widths 1.3 0.6 1.1 0.7 1.5 0.8 LSB: DNL +0.3 -0.4 +0.1 -0.3 +0.5 -0.2,
# INL 0 +0.3 -0.1 0 -0.3 +0.2 0. The mirrored set puts each worst value on
# the other side of its rival. Levels are scaled to 0.15 V an LSB and
# shifted by 75 mV so that nothing leans on an LSB of one.
set scale {apply {{levels} {lmap level $levels {expr {0.075 + 0.15 * $level}}}}}
set forward [{*}$scale {0.0 1.3 1.9 3.0 3.7 5.2 6.0}]
set mirrored [{*}$scale {0.0 0.8 2.3 3.0 4.1 4.7 6.0}]

test linearity-3bit-dnl "DNL of the hand-made set" -body {
    set figures [linearity::dnl_inl $forward]
    lmap value [dict get $figures dnl] {format %.3f $value}
} -result {0.300 -0.400 0.100 -0.300 0.500 -0.200}

test linearity-3bit-inl "INL of the hand-made set" -body {
    set figures [linearity::dnl_inl $forward]
    lmap value [dict get $figures inl] {format %.3f [expr {abs($value) < 5e-4 ? 0.0 : $value}]}
} -result {0.000 0.300 -0.100 0.000 -0.300 0.200 0.000}

test linearity-3bit-worst-forward "worst values and their codes, most negative DNL first" -body {
    set figures [linearity::dnl_inl $forward]
    lmap key {dnl_max dnl_max_code dnl_min dnl_min_code inl_max inl_max_code inl_min inl_min_code} {
        format %.3g [dict get $figures $key]
    }
} -result {0.5 5 -0.4 2 0.3 2 -0.3 5}

test linearity-3bit-worst-mirrored "worst values and their codes, most positive DNL first" -body {
    set figures [linearity::dnl_inl $mirrored]
    lmap key {dnl_max dnl_max_code dnl_min dnl_min_code inl_max inl_max_code inl_min inl_min_code} {
        format %.3g [dict get $figures $key]
    }
} -result {0.5 2 -0.4 5 0.3 3 -0.3 6}

# JUST PAST THE SPECIFICATION'S LIMITS (0.75 LSB of DNL, 1 LSB of INL)
test linearity-dnl-past-positive "a code 1.76 LSB wide prints DNL +0.76" -body {
    set path [levels_file dnl_076.txt [{*}$scale {0 1.76 2.57 3.38 4.19 5.0 6.0}]]
    lindex [figures_of [lindex [model_helpers::run linearity.tcl levels -bits 3 $path] 1]] 0
} -result {0.760000 -0.190000}

test linearity-dnl-barely-past "a code 1.75004 LSB wide prints DNL above 0.75" -body {
    set path [levels_file dnl_075.txt [{*}$scale {0 1.75004 2.56253 3.37502 4.18751 5.0 6.0}]]
    lindex [figures_of [lindex [model_helpers::run linearity.tcl levels -bits 3 $path] 1]] 0 0
} -result 0.750040

test linearity-dnl-inside-positive "a code 1.74 LSB wide prints DNL +0.74" -body {
    set path [levels_file dnl_074.txt [{*}$scale {0 1.74 2.555 3.37 4.185 5.0 6.0}]]
    lindex [figures_of [lindex [model_helpers::run linearity.tcl levels -bits 3 $path] 1]] 0
} -result {0.740000 -0.185000}

test linearity-dnl-past-negative "a code 0.24 LSB wide prints DNL -0.76" -body {
    set path [levels_file dnl_m076.txt [{*}$scale {0 0.24 1.43 2.62 3.81 5.0 6.0}]]
    lindex [figures_of [lindex [model_helpers::run linearity.tcl levels -bits 3 $path] 1]] 0
} -result {0.190000 -0.760000}

test linearity-inl-past-positive "INL +1.01 at the third transition" -body {
    set path [levels_file inl_101.txt [{*}$scale {0 1.5 3.01 3.76 4.51 5.26 6.0}]]
    lindex [figures_of [lindex [model_helpers::run linearity.tcl levels -bits 3 $path] 1]] 1
} -result {1.010000 0.000000}

test linearity-inl-past-negative "INL -1.01 at the fifth transition" -body {
    set path [levels_file inl_m101.txt [{*}$scale {0 0.74 1.49 2.24 2.99 4.5 6.0}]]
    lindex [figures_of [lindex [model_helpers::run linearity.tcl levels -bits 3 $path] 1]] 1
} -result {0.000000 -1.010000}

test linearity-inl-inside-negative "INL -0.99 at the fifth transition" -body {
    set path [levels_file inl_m099.txt [{*}$scale {0 0.745 1.495 2.245 3.01 4.505 6.0}]]
    lindex [figures_of [lindex [model_helpers::run linearity.tcl levels -bits 3 $path] 1]] 1
} -result {0.000000 -0.990000}

# BEHAVIOURAL CONVERTER AGAINST A CODE HISTOGRAM
# Each converter is run over a ramp of 200 points an LSB, so that a code
# 0.32 LSB wide still takes 64 hits, and the code widths from the hits give
# DNL and INL a second way.
proc histogram_figures {weights levels a_x a_y offsets first last} {
    set lsb [expr {($last - $first) / 1022.0}]
    set step [expr {$lsb / 200.0}]
    set counts [lrepeat 1024 0]
    set vin [expr {$first - 5 * $lsb}]
    set stop [expr {$last + 5 * $lsb}]
    while {$vin < $stop} {
        set code [linearity::code_of $vin $weights $levels $a_x $a_y $offsets]
        lset counts $code [expr {[lindex $counts $code] + 1}]
        set vin [expr {$vin + $step}]
    }
    set inner [lrange $counts 1 1022]
    set mean [expr {[tcl::mathop::+ {*}$inner] / 1022.0}]
    set dnl [lmap count $inner {expr {$count / $mean - 1.0}}]
    set inl {0.0}
    set sum 0.0
    foreach value $dnl {
        set sum [expr {$sum + $value}]
        lappend inl $sum
    }
    return [list $dnl $inl [tcl::mathfunc::min {*}$inner]]
}

proc compare_with_histogram {weights levels a_x a_y offsets} {
    set transitions [linearity::transitions $weights $levels $a_x $a_y $offsets]
    set figures [linearity::dnl_inl $transitions]
    lassign [histogram_figures $weights $levels $a_x $a_y $offsets [lindex $transitions 0] [lindex $transitions end]] dnl inl fewest
    set worst 0.0
    foreach a [dict get $figures dnl] b $dnl {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    foreach a [dict get $figures inl] b $inl {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [expr {$worst <= 0.05}] [expr {$fewest >= 64}] [dict get $figures dnl_min] [dict get $figures dnl_max]
}

set lsb [expr {1.2 / 1024}]
set ideal_weights [lmap i {1 2 3 4 5 6 7 8 9} {expr {1.2 / (1 << $i)}}]
set ideal_levels [lmap i {1 2 3 4 5 6 7 8 9 10} {expr {1.2 / (1 << $i)}}]
set weight_errors {0.0010 -0.0020 0.0030 -0.0010 0.0050 -0.0040 0.0020 -0.0100 0.0150}
set level_errors {0.30 -0.20 0.10 0.05 -0.10 0.00 0.05 -0.05 0.02 0.00}
set offsets {0.20e-3 0.18e-3 0.15e-3 0.12e-3 0.10e-3 0.08e-3 0.06e-3 0.05e-3 0.04e-3 0.03e-3}
set weights [lmap w $ideal_weights e $weight_errors {expr {$w * (1 + $e)}}]
set levels [lmap y $ideal_levels e $level_errors {expr {$y + $e * $lsb}}]

test linearity-converter-histogram "transition levels and a code histogram agree within 0.05 LSB" -body {
    lassign [compare_with_histogram $weights $levels 0.9990 0.9985 $offsets] agree hit low high
    list $agree $hit [expr {$high - $low > 0.5}]
} -result {1 1 1}

# The MSB step 1.5 LSB short moves every threshold above the MSB's down by
# 1.5 LSB, so code 512 is never produced and code 513 is half wide. The fit
# spans 1020.5 LSB over 1022 codes, so the full codes read +0.0015.
test linearity-converter-missing-code "a missing code agrees with the histogram" -body {
    set short [lreplace $ideal_weights 0 0 [expr {0.6 - 1.5 * $lsb}]]
    set transitions [linearity::transitions $short $ideal_levels 1.0 1.0 [lrepeat 10 0.0]]
    set dnl [dict get [linearity::dnl_inl $transitions] dnl]
    lassign [compare_with_histogram $short $ideal_levels 1.0 1.0 [lrepeat 10 0.0]] agree hit low high
    list $agree [format %.4f $low] [format %.4f $high] [format %.4f [lindex $dnl 511]] [format %.4f [lindex $dnl 512]]
} -result {1 -1.0000 0.0015 -1.0000 -0.4993}

test linearity-converter-ideal "the ideal converter has no error" -body {
    lassign [model_helpers::run linearity.tcl converter [converter_file ideal.txt]] status output
    list $status {*}[figures_of $output] [model_helpers::figure $output gain_x]
} -result {0 {0.000000 0.000000} {0.000000 0.000000} 0.000000 1.000000}

# HALVING
# a_x = 0.99 gives g = 0.99 with ideal levels, so the level of cycle 1 is
# 0.01 * 0.6 V off, or 512 * 0.01 / 0.99 = 5.1717 LSB of g.
test linearity-halving-gain "halving error in LSB of the CNX gain" -body {
    lassign [model_helpers::run linearity.tcl converter [converter_file gain.txt {a_x 0.99}]] status output
    list $status [model_helpers::figure $output halving_lsb] [model_helpers::figure $output gain_x]
} -result {0 5.171717 0.990000}

test linearity-halving-past "a level 0.26 LSB off prints 0.26" -body {
    set path [converter_file halving_026.txt [list "level 3" [expr {0.15 + 0.26 * $lsb}]]]
    model_helpers::figure [lindex [model_helpers::run linearity.tcl converter $path] 1] halving_lsb
} -result 0.260000

test linearity-halving-worst-late "the larger error in the later cycle" -body {
    set changes [list "level 2" [expr {0.3 + 0.2 * $lsb}] "level 7" [expr {1.2 / 128 - 0.3 * $lsb}]]
    set output [lindex [model_helpers::run linearity.tcl converter [converter_file halving_late.txt $changes]] 1]
    list [model_helpers::figure $output halving_lsb] [regexp {halving error in bit cycle 7} $output]
} -result {0.300000 1}

test linearity-halving-worst-early "the larger error in the earlier cycle" -body {
    set changes [list "level 2" [expr {0.3 - 0.3 * $lsb}] "level 7" [expr {1.2 / 128 + 0.2 * $lsb}]]
    set output [lindex [model_helpers::run linearity.tcl converter [converter_file halving_early.txt $changes]] 1]
    list [model_helpers::figure $output halving_lsb] [regexp {halving error in bit cycle 2} $output]
} -result {0.300000 1}

# A STEP THAT THE BENCH DID NOT MEASURE
test linearity-missing-weight "a missing weight prints every figure out of limit and names the bit" -body {
    lassign [model_helpers::run linearity.tcl converter [converter_file missing_weight.txt {{weight 7} missing}]] status output
    list $status [regexp {no weight of bit 7 } $output] {*}[figures_of $output]
} -result {0 1 {1024 -1024} {1024 -1024} 1024}

test linearity-missing-level "a missing level names its bit" -body {
    set changes {{level 10} missing {weight 2} missing}
    lassign [model_helpers::run linearity.tcl converter [converter_file missing_level.txt $changes]] status output
    list $status [regexp {no weight of bit 2, no level of bit 10 } $output] [model_helpers::figure $output dnl_lsb]
} -result {0 1 {1024 -1024}}

# BAD INPUT
test linearity-no-file "a missing file fails" -body {
    model_helpers::run linearity.tcl levels [file join $model_helpers::work absent.txt]
} -match glob -result {1 {linearity: no file */absent.txt}}

test linearity-empty-file "an empty file fails" -body {
    model_helpers::run linearity.tcl levels [model_helpers::write empty.txt "# nothing\n\n"]
} -match glob -result {1 {linearity: */empty.txt holds no record}}

test linearity-garbled-level "a level that is no number fails" -body {
    model_helpers::run linearity.tcl levels -bits 3 [levels_file garbled.txt {0 1 2 3x 4 5 6}]
} -match glob -result {1 {linearity: */garbled.txt line 4: '3x' is not a number}}

test linearity-level-nan "a level written NaN fails" -body {
    model_helpers::run linearity.tcl levels -bits 3 [levels_file nan.txt {0 1 2 NaN 4 5 6}]
} -match glob -result {1 {linearity: */nan.txt line 4: 'NaN' is not a number}}

test linearity-wrong-count "six levels for three bits fail" -body {
    model_helpers::run linearity.tcl levels -bits 3 [levels_file short.txt {0 1 2 3 4 5}]
} -match glob -result {1 {linearity: */short.txt holds 6 transition levels, 7 expected for 3 bits}}

test linearity-falling-levels "levels that fall from first to last fail" -body {
    model_helpers::run linearity.tcl levels -bits 3 [levels_file falling.txt {6 5 4 3 2 1 0}]
} -result {1 {linearity: the last transition level (0.0) is not above the first (6.0)}}

test linearity-unknown-record "an unknown record fails" -body {
    model_helpers::run linearity.tcl converter [converter_file unknown.txt {gain 1.0}]
} -match glob -result {1 {linearity: */unknown.txt line 33: unknown record 'gain'}}

test linearity-weight-outside "a tenth weight fails" -body {
    model_helpers::run linearity.tcl converter [converter_file tenth.txt {{weight 10} 0.001}]
} -match glob -result {1 {linearity: */tenth.txt line 33: weight 10 is outside 1 to 9 for 10 bits}}

test linearity-offset-absent "a converter without the offset of one cycle fails" -body {
    model_helpers::run linearity.tcl converter [converter_file no_offset.txt {{offset 4} -}]
} -match glob -result {1 {linearity: */no_offset.txt gives no offset 4}}

test linearity-offset-missing "an offset cannot be missing" -body {
    model_helpers::run linearity.tcl converter [converter_file offset_missing.txt {{offset 4} missing}]
} -match glob -result {1 {linearity: */offset_missing.txt line *: 'missing' is not a number}}

test linearity-garbled-weight "a weight that is no number fails" -body {
    model_helpers::run linearity.tcl converter [converter_file weight_garbled.txt {{weight 3} 0.15V}]
} -match glob -result {1 {linearity: */weight_garbled.txt line *: '0.15V' is not a number}}

test linearity-usage "a command without a file fails" -body {
    model_helpers::run linearity.tcl levels
} -result {1 {usage: linearity.tcl levels|converter ?-bits N? FILE}}

tcltest::cleanupTests
