source [file join [file dirname [info script]] helpers.tcl]
namespace import tcltest::test

set pi [expr {acos(-1)}]

# Ideal 10-bit quantiser with transitions at whole LSB, as the split-threshold
# converter's, fed the fft bench's sine: 0.566 V about V_REF/2 = 0.6 V.
proc quantised_sine {count cycles {phase 0.0}} {
    global pi
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set vin [expr {0.6 + 0.566 * sin(2 * $pi * $cycles * $n / $count + $phase)}]
        lappend codes [expr {min(1023, max(0, int(floor($vin / 1.2 * 1024))))}]
    }
    return $codes
}

# Unquantised sine with tones given as {harmonic dBc ...}
proc sine_with_tones {count cycles tones} {
    global pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {sin(2 * $pi * $cycles * $n / $count + 0.3)}]
        foreach {harmonic dbc} $tones {
            set value [expr {$value + pow(10, $dbc / 20.0) * sin(2 * $pi * $harmonic * $cycles * $n / $count + 1.1)}]
        }
        lappend samples $value
    }
    return $samples
}

# 6.02 N + 1.76 dB, less the 0.5 dB that the amplitude stands back from full scale
set hand_enob [expr {(6.02 * 10 + 1.76 - 0.5 - 1.76) / 6.02}]

# ENOB OF AN IDEAL QUANTISER
test spectrum-enob-32 "ideal quantiser, 32 points and 5 cycles, within 0.3 bit of the hand value" -body {
    set enob [dict get [spectrum::analyse [quantised_sine 32 5] 5] enob]
    expr {abs($enob - $hand_enob) <= 0.3}
} -result 1

# Listed miss: at phase 0 the record is odd about its first sample, which
# sits on the transition at 512, so the quantisation error is not white and
# reads 0.14 bit above the hand value.
test spectrum-enob-256 "ideal quantiser, 256 points and 43 cycles, within 0.1 bit of the hand value" -body {
    set enob [dict get [spectrum::analyse [quantised_sine 256 43] 43] enob]
    expr {abs($enob - $hand_enob) <= 0.1}
} -result 1

test spectrum-enob-phases "mean over 16 phases within one sample, 0.3 bit on 32 points and 0.1 bit on 256" -body {
    set result {}
    foreach {count cycles tolerance} {32 5 0.3 256 43 0.1} {
        set sum 0.0
        for {set p 0} {$p < 16} {incr p} {
            set phase [expr {2 * $pi * $p / 16.0 / $count}]
            set sum [expr {$sum + [dict get [spectrum::analyse [quantised_sine $count $cycles $phase] $cycles] enob]}]
        }
        lappend result [expr {abs($sum / 16 - $hand_enob) <= $tolerance}]
    }
    set result
} -result {1 1}

# ONE HARMONIC OF KNOWN LEVEL
# With nothing else in the record, SFDR and SINAD both equal the harmonic's
# level. At 43 cycles of 256 the second harmonic falls in bin 86, above the
# fundamental; at 101 cycles it folds to bin 54, below it.
test spectrum-harmonic-above "second harmonic at -40 dBc above the fundamental's bin" -body {
    set figures [spectrum::analyse [sine_with_tones 256 43 {2 -40}] 43]
    list [dict get $figures spur_bin] [format %.3f [dict get $figures sfdr_db]] [format %.3f [dict get $figures sinad_db]]
} -result {86 40.000 40.000}

test spectrum-harmonic-below "second harmonic at -40 dBc folded below the fundamental's bin" -body {
    set figures [spectrum::analyse [sine_with_tones 256 101 {2 -40}] 101]
    list [dict get $figures spur_bin] [format %.3f [dict get $figures sfdr_db]] [format %.3f [dict get $figures sinad_db]]
} -result {54 40.000 40.000}

# Two harmonics at -40 and -50 dBc: SINAD counts both,
# -10 log10(1e-4 + 1e-5) = 39.586 dB, and SFDR names the larger.
test spectrum-spurs-larger-high "the larger spur in the higher bin" -body {
    set figures [spectrum::analyse [sine_with_tones 256 43 {2 -50 3 -40}] 43]
    list [dict get $figures spur_bin] [format %.3f [dict get $figures sfdr_db]] [format %.3f [dict get $figures sinad_db]]
} -result {127 40.000 39.586}

test spectrum-spurs-larger-low "the larger spur in the lower bin" -body {
    set figures [spectrum::analyse [sine_with_tones 256 43 {2 -40 3 -50}] 43]
    list [dict get $figures spur_bin] [format %.3f [dict get $figures sfdr_db]] [format %.3f [dict get $figures sinad_db]]
} -result {86 40.000 39.586}

# JUST PAST THE SPECIFICATION'S ENOB LIMIT (8.7 bit)
# One harmonic alone sets SINAD to its level, so a harmonic at
# -(6.02 * 8.69 + 1.76) dBc gives an ENOB of 8.69.
test spectrum-enob-past-limit "a harmonic at -54.074 dBc prints ENOB 8.690" -body {
    set figures [spectrum::analyse [sine_with_tones 32 5 [list 3 [expr {-(6.02 * 8.69 + 1.76)}]]] 5]
    format %.3f [dict get $figures enob]
} -result 8.690

test spectrum-enob-barely-past "ENOB 8.69999 does not print as 8.7" -body {
    set samples [sine_with_tones 32 5 [list 3 [expr {-(6.02 * 8.69999 + 1.76)}]]]
    model_helpers::figure [spectrum::report [spectrum::analyse $samples 5] 32] enob
} -result 8.699990

test spectrum-enob-inside-limit "a harmonic at -54.194 dBc prints ENOB 8.710" -body {
    set figures [spectrum::analyse [sine_with_tones 32 5 [list 3 [expr {-(6.02 * 8.71 + 1.76)}]]] 5]
    format %.3f [dict get $figures enob]
} -result 8.710

# COHERENCE
test spectrum-not-coherent "cycles that share a factor with the samples are refused" -body {
    spectrum::analyse [quantised_sine 32 4] 4
} -returnCodes error -result "spectrum: the capture is not coherent, 32 samples and 4 cycles share the factor 4"

test spectrum-cycles-past-half "cycles at half the samples are refused" -body {
    spectrum::analyse [quantised_sine 32 5] 16
} -returnCodes error -result "spectrum: 16 cycles must be a whole number from 1 to below half of the 32 samples"

# CHUNKS
# The fft bench's form: four chunks of eight conversions, each after one
# warm-up conversion.
proc chunk_file {name first codes {warmup 1}} {
    set text ""
    if {$warmup} {
        append text "warmup [expr {$first - 1}] 517\n"
    }
    set index $first
    foreach code $codes {
        append text "sample $index $code\n"
        incr index
    }
    model_helpers::write $name $text
}

proc chunks {codes {drop {}}} {
    set paths {}
    foreach first {0 8 16 24} {
        if {$first ni $drop} {
            lappend paths [chunk_file chunk_$first.txt $first [lrange $codes $first [expr {$first + 7}]]]
        }
    }
    return $paths
}

set codes32 [quantised_sine 32 5]

test spectrum-chunks-joined "four chunks given out of order are joined in time order" -body {
    lassign [chunks $codes32] a b c d
    lassign [model_helpers::run spectrum.tcl -samples 32 -cycles 5 $c $a $d $b] status output
    list $status [model_helpers::figure $output enob] [regexp {fundamental in bin 5,} $output]
} -result [list 0 [format %.6f [dict get [spectrum::analyse $codes32 5] enob]] 1]

test spectrum-chunks-gap "a missing chunk in the middle is a gap" -body {
    model_helpers::run spectrum.tcl -samples 32 -cycles 5 {*}[chunks $codes32 8]
} -result {1 {spectrum: samples 8 to 15 are missing from the capture}}

test spectrum-chunks-short "a missing last chunk leaves too few samples" -body {
    model_helpers::run spectrum.tcl -samples 32 -cycles 5 {*}[chunks $codes32 24]
} -result {1 {spectrum: the chunks hold 24 samples, 32 expected}}

test spectrum-chunks-overlap "two chunks that share samples are refused" -body {
    set paths [chunks $codes32]
    lappend paths [chunk_file overlap.txt 28 [lrange $codes32 28 31]]
    model_helpers::run spectrum.tcl -samples 32 -cycles 5 {*}$paths
} -result {1 {spectrum: samples 28 to 31 come in two chunks}}

test spectrum-chunk-no-warmup "a chunk without its warm-up conversion is refused" -body {
    set paths [chunks $codes32 16]
    lappend paths [chunk_file cold.txt 16 [lrange $codes32 16 23] 0]
    model_helpers::run spectrum.tcl -samples 32 -cycles 5 {*}$paths
} -match glob -result {1 {spectrum: */cold.txt line 1: the chunk has no warm-up conversion before its first sample}}

test spectrum-chunk-warmup-late "a warm-up conversion after the samples is refused" -body {
    set path [model_helpers::write late.txt "sample 0 1\nwarmup -1 2\n"]
    model_helpers::run spectrum.tcl -samples 1 -cycles 1 $path
} -match glob -result {1 {spectrum: */late.txt line 1: the chunk has no warm-up conversion before its first sample}}

test spectrum-chunk-warmup-index "a warm-up conversion must be the one before the first sample" -body {
    set path [model_helpers::write far.txt "warmup 6 512\nsample 8 1\n"]
    model_helpers::run spectrum.tcl -samples 32 -cycles 5 $path
} -match glob -result {1 {spectrum: */far.txt line 2: sample 8 where sample 7 was due}}

# BAD INPUT
test spectrum-code-garbled "a code that is no number fails" -body {
    set path [model_helpers::write garbled.txt "warmup -1 512\nsample 0 51x\n"]
    model_helpers::run spectrum.tcl -samples 1 -cycles 1 $path
} -match glob -result {1 {spectrum: */garbled.txt line 2: '51x' is not a whole number}}

test spectrum-code-hex "a code written in hex fails" -body {
    set path [model_helpers::write hex.txt "warmup -1 512\nsample 0 0x10\n"]
    model_helpers::run spectrum.tcl -samples 1 -cycles 1 $path
} -match glob -result {1 {spectrum: */hex.txt line 2: '0x10' is not a whole number}}

test spectrum-code-high "code 1024 fails" -body {
    set path [model_helpers::write high.txt "warmup -1 512\nsample 0 1024\n"]
    model_helpers::run spectrum.tcl -samples 1 -cycles 1 $path
} -match glob -result {1 {spectrum: */high.txt line 2: code 1024 is outside 0 to 1023}}

test spectrum-code-negative "code -1 fails" -body {
    set path [model_helpers::write negative.txt "warmup -1 512\nsample 0 -1\n"]
    model_helpers::run spectrum.tcl -samples 1 -cycles 1 $path
} -match glob -result {1 {spectrum: */negative.txt line 2: code -1 is outside 0 to 1023}}

test spectrum-code-top "code 1023 is taken" -body {
    set codes [lreplace $codes32 3 3 1023]
    lindex [model_helpers::run spectrum.tcl -samples 32 -cycles 5 {*}[chunks $codes]] 0
} -result 0

test spectrum-record-garbled "a record of the wrong form fails" -body {
    set path [model_helpers::write form.txt "warmup -1 512\nsample 0\n"]
    model_helpers::run spectrum.tcl -samples 1 -cycles 1 $path
} -match glob -result {1 {spectrum: */form.txt line 2: expected 'warmup INDEX CODE' or 'sample INDEX CODE'}}

test spectrum-empty "an empty chunk fails" -body {
    model_helpers::run spectrum.tcl -samples 32 -cycles 5 [model_helpers::write blank.txt "\n"]
} -match glob -result {1 {spectrum: */blank.txt holds no record}}

test spectrum-no-file "a missing chunk file fails" -body {
    model_helpers::run spectrum.tcl -samples 32 -cycles 5 [file join $model_helpers::work absent.txt]
} -match glob -result {1 {spectrum: no file */absent.txt}}

test spectrum-no-count "the record length must be given" -body {
    model_helpers::run spectrum.tcl -cycles 5 {*}[chunks $codes32]
} -result {1 {usage: spectrum.tcl -samples N -cycles M ?-bits B? CHUNK ...}}

tcltest::cleanupTests
