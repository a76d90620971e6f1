source [file join [file dirname [info script]] helpers.tcl]
source [bench_helpers::path benches comparator.tcl]
namespace import tcltest::test

# SYNTHETIC WAVEFORMS
# A wrdata file with every column of benches/comparator.sp. Each column is
# given as breakpoints {t_ns value ...} in increasing time, or as one
# constant. Columns not given are zero, and VDDA is 1.8 V.
proc write_waveform {name pieces {step ""}} {
    set names {time v(clk) v(vdda) v(inp) v(inn) v(outp) v(outn) i(vsupply)
        v(xdut.dp) v(xdut.dn) v(xdut.cs) i(vammeter) v(cg)}
    set pieces [dict merge {v(vdda) 1.8} $pieces]
    set times {}
    dict for {column points} $pieces {
        if {[llength $points] > 1} {
            lappend times {*}[lmap {t value} $points {set t}]
        }
    }
    if {$step ne ""} {
        set last [tcl::mathfunc::max {*}$times]
        for {set i 0} {$i * $step <= $last} {incr i} {
            lappend times [expr {$i * $step}]
        }
    }
    set times [lsort -real -unique [lmap t $times {format %.5f $t}]]

    set table [list [lmap t $times {expr {$t * 1e-9}}]]
    foreach column [lrange $names 1 end] {
        set points 0
        if {[dict exists $pieces $column]} {
            set points [dict get $pieces $column]
        }
        if {[llength $points] == 1} {
            set points [list 0 $points]
        }
        lappend table [sample $points $times]
    }

    set lines [list [join [lmap column $names {format " %-17s" $column}] ""]]
    for {set row 0} {$row < [llength $times]} {incr row} {
        lappend lines [join [lmap column $table {format "% .10e " [lindex $column $row]}] ""]
    }
    set path [file join [bench_helpers::workdir $name] comparator.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Linear between breakpoints, held beyond the first and the last.
proc sample {points times} {
    set count [expr {[llength $points] / 2}]
    set i 0
    set values {}
    foreach t $times {
        while {$i < $count - 1 && [lindex $points [expr {2 * $i + 2}]] <= $t} {
            incr i
        }
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] t1 v1 t2 v2
        if {$t <= $t1 || $i == $count - 1} {
            lappend values $v1
        } else {
            lappend values [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
        }
    }
    return $values
}

proc synthetic {name pieces {step ""}} {
    return [comparator::read_waveform [write_waveform $name $pieces $step]]
}

proc case_file {name} {
    return [bench_helpers::path tests cases $name]
}

proc nanoseconds {times} {
    return [lmap t $times {format %.4f [expr {$t * 1e9}]}]
}

# THRESHOLD
set decisions {{-0.0030 -1} {0.0014 1} {-0.0010 -1} {0.0050 1}}

test threshold-bracket "the largest input decided low and the smallest decided high give the midpoint and the resolution" -body {
    lassign [comparator::threshold $decisions] offset resolution
    list [handcheck::within $offset 0.0002 1e-9] [handcheck::within $resolution 0.0024 1e-9]
} -result {1 1}

test threshold-order "the same decisions in other orders give the same threshold" -body {
    set first [comparator::threshold $decisions]
    list [expr {[comparator::threshold [lreverse $decisions]] eq $first}] \
        [expr {[comparator::threshold [lsort -real -index 0 $decisions]] eq $first}] \
        [expr {[comparator::threshold [lsort -real -decreasing -index 0 $decisions]] eq $first}]
} -result {1 1 1}

test threshold-one-way "decisions that all went one way, or none at all, are undecided" -body {
    list [catch {comparator::threshold {{0.001 1} {0.002 1} {-0.004 1}}} high] $high \
        [catch {comparator::threshold {{0.001 -1} {-0.002 -1}}} low] $low \
        [catch {comparator::threshold {}} none] $none
} -result {1 {undecided: every decision went one way (3 decisions)} 1 {undecided: every decision went one way (2 decisions)} 1 {undecided: every decision went one way (0 decisions)}}

test threshold-crossed "an input decided low above one decided high is undecided" -body {
    comparator::threshold {{-0.001 -1} {0.0012 -1} {0.0005 1} {0.003 1}}
} -returnCodes error -result {undecided: an input of 1.2000 mV was decided low above one of 0.5000 mV decided high}

test threshold-tie "one input decided both ways is undecided, and 0.1 uV apart it is a threshold" -body {
    set tie [list [catch {comparator::threshold {{0.001 -1} {0.001 1}}} message] $message]
    lassign [comparator::threshold {{0.001 -1} {0.0010001 1}}] offset resolution
    list $tie [handcheck::within $offset 0.00100005 1e-9] [handcheck::within $resolution 1e-7 1e-6]
} -result {{1 {undecided: an input of 1.0000 mV was decided low above one of 1.0000 mV decided high}} 1 1}

test threshold-garbled "a pair without a number and a decision of -1 or 1 fails" -body {
    lmap pair {{abc 1} {0.001 0} {0.001 2} {0.001} {{} 1}} {
        list [catch {comparator::threshold [list {-0.002 -1} $pair {0.002 1}]} message] $message
    }
} -result {{1 {decision 'abc 1' is not an input in V and -1 or 1}} {1 {decision '0.001 0' is not an input in V and -1 or 1}} {1 {decision '0.001 2' is not an input in V and -1 or 1}} {1 {decision '0.001' is not an input in V and -1 or 1}} {1 {decision '{} 1' is not an input in V and -1 or 1}}}

# SPAN
# The span as the report prints it, which the rows of 0.2 mV and 0.29 mV read.
proc printed_span {offsets} {
    set figures [dict create offsets {} offset_span [comparator::span $offsets] decision 3e-9 \
        energy 2e-13 noise 1e-4 charges {} headroom 0.2 tail 0.3]
    return [handcheck::figure [handcheck::figures [comparator::report $figures]] offset_span_mv]
}

test span-orders "largest minus smallest, with the largest first and with the smallest first" -body {
    list [handcheck::within [comparator::span {0.0013 -0.0001 0.0012}] 0.0014 1e-9] \
        [handcheck::within [comparator::span {-0.0001 0.0013 0.0012}] 0.0014 1e-9]
} -result {1 1}

test span-past-limits "spans just past and just inside 0.2 mV and 0.29 mV print as such" -body {
    list [printed_span {0.0012 0.0014001 0.0013}] [printed_span {0.0014901 0.0012 0.0013}] \
        [printed_span {-0.00005 0.0001499}] [printed_span {0.0001499 -0.0001400}]
} -result {0.200100 0.290100 0.199900 0.289900}

test span-few "fewer than two offsets fail" -body {
    list [catch {comparator::span {0.0012}} one] $one [catch {comparator::span {}} none] $none
} -result {1 {a span needs two offsets or more, got 1} 1 {a span needs two offsets or more, got 0}}

test span-garbled "an offset that is no number fails" -body {
    list [catch {comparator::span {0.0012 abc 0.0013}} word] $word [catch {comparator::span {0.0012 {}}} empty] $empty
} -result {1 {offset 'abc' is not a number} 1 {offset '' is not a number}}

# WAVEFORM
test read-waveform-clean "a clean file gives every column by name" -body {
    set waveform [comparator::read_waveform [case_file comparator_clean.txt]]
    list [dict size $waveform] [nanoseconds [dict get $waveform time]] \
        [lmap v [dict get $waveform v(inp)] {format %.4f $v}] \
        [lmap v [dict get $waveform i(vsupply)] hand {-1e-6 -1e-6 -41e-6} {handcheck::within $v $hand 1e-12}]
} -result {13 {0.0000 0.0500 0.1000} {0.6000 0.6000 0.6001} {1 1 1}}

test read-waveform-missing "a missing file fails" -body {
    comparator::read_waveform [bench_helpers::path build test bench none comparator.txt]
} -returnCodes error -match glob -result {couldn't open *}

test read-waveform-word "a word where a number should be fails and names the line" -body {
    comparator::read_waveform [case_file comparator_garbled.txt]
} -returnCodes error -match glob -result {*comparator_garbled.txt: garbled line 3: *}

test read-waveform-short-row "a row with a missing column fails and names the line" -body {
    comparator::read_waveform [case_file comparator_short_row.txt]
} -returnCodes error -match glob -result {*comparator_short_row.txt: garbled line 4: *}

test read-waveform-long-row "a row with a column too many fails and names the line" -body {
    comparator::read_waveform [case_file comparator_long_row.txt]
} -returnCodes error -match glob -result {*comparator_long_row.txt: garbled line 3: *}

test read-waveform-no-column "a header without i(vammeter) fails" -body {
    comparator::read_waveform [case_file comparator_no_column.txt]
} -returnCodes error -match glob -result {*comparator_no_column.txt: no column i(vammeter) in the header}

test read-waveform-empty "an empty file fails on its header" -body {
    comparator::read_waveform [case_file comparator_empty.txt]
} -returnCodes error -match glob -result {*comparator_empty.txt: no column time in the header}

test read-waveform-repeated-time "a time point written twice fails" -body {
    comparator::read_waveform [case_file comparator_repeated_time.txt]
} -returnCodes error -match glob -result {*comparator_repeated_time.txt: time does not increase at line 4}

test read-waveform-backwards "time that goes back fails" -body {
    comparator::read_waveform [case_file comparator_backwards.txt]
} -returnCodes error -match glob -result {*comparator_backwards.txt: time does not increase at line 3}

test read-waveform-one-row "a single time point fails" -body {
    comparator::read_waveform [case_file comparator_one_row.txt]
} -returnCodes error -match glob -result {*comparator_one_row.txt: fewer than two time points}

# CROSSINGS
test crossings-direction "a triangle's rise and fall are each found in their own direction only" -body {
    set waveform [synthetic triangle {v(outp) {0 0 1 1 2 0}}]
    list [nanoseconds [comparator::crossings $waveform v(outp) 0.25 rise]] \
        [nanoseconds [comparator::crossings $waveform v(outp) 0.25 fall]]
} -result {0.2500 1.7500}

# The rows are 1 ns apart, so the crossing at 0.5 ns lies between the last
# row before each limit and the first after it.
test crossings-window-start "a crossing just before t1 is not reported, one just after it is" -body {
    set waveform [synthetic window_start {v(outp) {0 0 1 1}}]
    list [nanoseconds [comparator::crossings $waveform v(outp) 0.5 rise 0.6e-9]] \
        [nanoseconds [comparator::crossings $waveform v(outp) 0.5 rise 0.4e-9]]
} -result {{} 0.5000}

test crossings-window-end "a crossing just before t2 is reported, one just after it is not" -body {
    set waveform [synthetic window_end {v(outp) {0 0 1 1}}]
    list [nanoseconds [comparator::crossings $waveform v(outp) 0.5 rise 0 0.6e-9]] \
        [nanoseconds [comparator::crossings $waveform v(outp) 0.5 rise 0 0.4e-9]]
} -result {0.5000 {}}

# INPUT
# INP kicks up by 10 mV as CLK rises at 100 ns, so the input must be read
# before the edge.
test input-at-edge "the input is INP minus INN 0.3 ns before the edge, not the kick after it" -body {
    set waveform [synthetic input {v(inp) {0 0.601 99.9 0.601 100.1 0.611 110 0.611} v(inn) 0.6} 5]
    handcheck::within [comparator::input_at $waveform 100e-9] 0.001 1e-6
} -result 1

# DECISION
# CLK falls at 20, 40, 60, 80 and 100 ns. The outputs sit at their levels
# until 0.5 ns before each fall and then close to half VDDA as the latch
# resets.
proc decision_waveform {} {
    set outp {0 0}
    set outn {0 0}
    foreach fall {20 40 60 80 100} p {0.9 1.8 0 1.63 1.61} n {0.9 0 1.8 0 0} {
        lappend outp [expr {$fall - 10}] 0 [expr {$fall - 8}] $p [expr {$fall - 0.5}] $p $fall 0.9 [expr {$fall + 1}] 0
        lappend outn [expr {$fall - 10}] 0 [expr {$fall - 8}] $n [expr {$fall - 0.5}] $n $fall 0.9 [expr {$fall + 1}] 0
    }
    return [synthetic decision [dict create v(outp) $outp v(outn) $outn] 5]
}

test decision-undecided "outputs both at half VDDA are undecided" -body {
    comparator::decision [decision_waveform] 20e-9
} -returnCodes error -result {undecided: OUTP 0.900 V and OUTN 0.900 V at 19.40 ns}

test decision-sides "OUTP high decides 1 and OUTN high decides -1, read before CLK falls" -body {
    set waveform [decision_waveform]
    list [comparator::decision $waveform 40e-9] [comparator::decision $waveform 60e-9]
} -result {1 -1}

test decision-rail-limit "outputs 1.63 V apart are decided and 1.61 V apart are not, at VDDA 1.8 V" -body {
    set waveform [decision_waveform]
    list [comparator::decision $waveform 80e-9] [catch {comparator::decision $waveform 100e-9} message] $message
} -result {1 1 {undecided: OUTP 1.610 V and OUTN 0.000 V at 99.40 ns}}

# DECISION TIME
# Each cycle's CLK rises at its edge and falls 15 ns later. An output that
# ramps from 0 to 1.8 V between a and b crosses 0.9 VDDA at a + 0.9 (b - a).
proc timing_waveform {} {
    set clk {0 0}
    set outp {0 0}
    set outn {0 0}
    foreach edge {100 200 300 400 500 600 700} p {{102 104 1.8} {} {102 105 1.8} {402 404 1.8} {502 504 1.5} {613.4 615.4 1.8} {712.6 714.6 1.8}} \
            n {{} {202 204 1.8} {302 304 1.8} {402 405 1.8} {} {} {}} {
        set fall [expr {$edge + 15}]
        lappend clk [expr {$edge - 0.05}] 0 [expr {$edge + 0.05}] 1.8 [expr {$fall - 0.05}] 1.8 [expr {$fall + 0.05}] 0
        foreach ramp [list $p $n] name {outp outn} {
            if {$ramp ne ""} {
                lassign $ramp from to level
                lappend $name $from 0 $to $level [expr {$fall + 0.5}] $level [expr {$fall + 1}] 0
            }
        }
    }
    return [synthetic decision_time [dict create v(clk) $clk v(outp) $outp v(outn) $outn] 5]
}

test decision-time-outp "a rise of OUTP through 0.9 VDDA 3.8 ns after the edge reads 3.8 ns" -body {
    handcheck::within [comparator::decision_time [timing_waveform] 100e-9 115e-9] 3.8e-9 1e-6
} -result 1

test decision-time-outn "a rise of OUTN gives the same time" -body {
    handcheck::within [comparator::decision_time [timing_waveform] 200e-9 215e-9] 3.8e-9 1e-6
} -result 1

test decision-time-earlier "of two outputs rising, the earlier is taken, with either output first" -body {
    set waveform [timing_waveform]
    list [handcheck::within [comparator::decision_time $waveform 300e-9 315e-9] 3.8e-9 1e-6] \
        [handcheck::within [comparator::decision_time $waveform 400e-9 415e-9] 3.8e-9 1e-6]
} -result {1 1}

test decision-time-undecided "an output that stops at 1.5 V is undecided" -body {
    comparator::decision_time [timing_waveform] 500e-9 515e-9
} -returnCodes error -result {undecided: no output reached 1.62 V between 500.00 ns and CLK's fall}

test decision-time-limit "a crossing 0.2 ns after CLK falls is undecided, one 0.6 ns before reads as such" -body {
    set waveform [timing_waveform]
    list [catch {comparator::decision_time $waveform 600e-9 615e-9} message] $message \
        [handcheck::within [comparator::decision_time $waveform 700e-9 715e-9] 14.4e-9 1e-6]
} -result {1 {undecided: no output reached 1.62 V between 600.00 ns and CLK's fall} 1}

# CYCLE ENERGY
# The cycle that ends as CLK falls at 200 ns starts at 106.25 ns. Outside it
# the supply draws ten times as much, so a window in the wrong place shows.
proc energy_waveform {name current vdd} {
    set outside [expr {10 * $current}]
    set pieces [dict create v(vdda) $vdd i(vsupply) [list 0 $outside 105.25 $outside 106.25 $current 200 $current 201 $outside 300 $outside]]
    return [synthetic $name $pieces 5]
}

test cycle-energy-hand "5 uA from 1.8 V over 93.75 ns is 843.75 fJ" -body {
    handcheck::within [comparator::cycle_energy [energy_waveform energy_hand -5e-6 1.8] 200e-9] 843.75e-15 1e-6
} -result 1

test cycle-energy-sense "5 uA into VDDA is -843.75 fJ" -body {
    handcheck::within [comparator::cycle_energy [energy_waveform energy_sense 5e-6 1.8] 200e-9] -843.75e-15 1e-6
} -result 1

test cycle-energy-supply "5 uA from 1.62 V over 93.75 ns is 759.375 fJ" -body {
    handcheck::within [comparator::cycle_energy [energy_waveform energy_supply -5e-6 1.62] 200e-9] 759.375e-15 1e-6
} -result 1

# INPUT CHARGE
# The CLK edge is at 200 ns, so the charge counts from 184.9 to 199.7 ns.
# C_G holds its level until 184.9 ns and then droops, and 10 uA flows just
# outside the window, so a wrong instant or window shows.
proc charge_waveform {name level} {
    set cg [list 0 0 170 0 171 $level 184.9 $level 199.7 [expr {0.8 * $level}] 205 0]
    set current {0 0 179 0 180 10e-6 184.8 10e-6 184.9 2e-6 199.7 2e-6 199.8 10e-6 201 10e-6 202 0}
    return [synthetic $name [dict create v(cg) $cg i(vammeter) $current] 5]
}

test input-charge-hand "2 uA over 14.8 ns from C_G at 0.3 V is 98.667 fF" -body {
    handcheck::within [comparator::input_charge [charge_waveform charge_hand 0.3] 200e-9] [expr {2e-6 * 14.8e-9 / 0.3}] 1e-6
} -result 1

test input-charge-no-level "C_G at 0 V or below fails, at 1 mV it gives a charge" -body {
    list [catch {comparator::input_charge [charge_waveform charge_zero 0] 200e-9} zero] $zero \
        [catch {comparator::input_charge [charge_waveform charge_negative -0.001] 200e-9} negative] $negative \
        [handcheck::within [comparator::input_charge [charge_waveform charge_small 0.001] 200e-9] [expr {2e-6 * 14.8e-9 / 0.001}] 1e-6]
} -result {1 {C_G holds no level (0.0000 V) at 184.90 ns, before A closes} 1 {C_G holds no level (-0.0010 V) at 184.90 ns, before A closes} 1}

# NOISE
# Two cycles with edges at 100 and 193.75 ns. The first output leaves 0.01
# VDDA run_high and run_low ns after each edge. The nodes rise in straight
# lines from each edge with slopes {dp dn dp dn} in V/ns, and the supply
# steps from 1 uA to 41 uA for 3 ns at each edge. The input is +1 mV in the
# first cycle.
proc noise_waveform {name run_high run_low input_low slopes} {
    lassign $slopes dp_high dn_high dp_low dn_low
    set inp [list 0 0.601 150 0.601 151 [expr {0.6 + $input_low}]]
    set outp [list 0 0 [expr {100 + $run_high - 0.01}] 0 [expr {100 + $run_high + 0.99}] 1.8 115.6 1.8 115.8 0]
    set outn [list 0 0 [expr {193.75 + $run_low - 0.01}] 0 [expr {193.75 + $run_low + 0.99}] 1.8 209.35 1.8 209.55 0]
    set dp [list 0 0 100 0 105 [expr {5 * $dp_high}] 115.5 [expr {5 * $dp_high}] 115.8 0 \
        193.75 0 198.75 [expr {5 * $dp_low}] 209.25 [expr {5 * $dp_low}] 209.55 0]
    set dn [list 0 0 100 0 105 [expr {5 * $dn_high}] 115.5 [expr {5 * $dn_high}] 115.8 0 \
        193.75 0 198.75 [expr {5 * $dn_low}] 209.25 [expr {5 * $dn_low}] 209.55 0]
    set supply {0 -1e-6 100 -1e-6 100.1 -41e-6 103 -41e-6 103.1 -1e-6
        193.75 -1e-6 193.85 -41e-6 196.75 -41e-6 196.85 -1e-6}
    set pieces [dict create v(inp) $inp v(inn) 0.6 v(outp) $outp v(outn) $outn \
        v(xdut.dp) $dp v(xdut.dn) $dn i(vsupply) $supply]
    return [synthetic $name $pieces 5]
}

# By hand, with T = 2 ns: the nodes differ by +-4 mV at 1 ns for inputs of
# +-1 mV, so the gain is 4, and over the common level of 0.2 V gm/I is 20 /V.
# The common slope is 0.2 V/ns and the tail 40 uA, so C = 40 uA / (2 x 0.2
# V/ns) = 100 fF. The common level at 2 ns is 0.4 V, so gm T = 20 x 100 fF x
# 0.4 V = 0.8 pS.s, and at 27 C the noise is 117.53 uV.
proc noise_agrees {result} {
    set noise [expr {sqrt(4 * 1.380649e-23 * 300.15 * 2.0 / 3.0 / (20 * 100e-15 * 0.4))}]
    list [handcheck::within [dict get $result time] 2e-9 1e-6] [handcheck::within [dict get $result gm_over_i] 20 1e-6] \
        [handcheck::within [dict get $result capacitance] 100e-15 1e-6] [handcheck::within [dict get $result rise] 0.4 1e-6] \
        [handcheck::within [dict get $result noise] $noise 1e-6]
}

test noise-hand "straight-line nodes give the hand value of gm/I, C, the rise and the noise" -body {
    set waveform [noise_waveform noise_hand 2.0 2.2 -0.001 {0.202 0.198 0.198 0.202}]
    noise_agrees [comparator::noise $waveform {100e-9 115.5e-9} {193.75e-9 209.25e-9} 27]
} -result {1 1 1 1 1}

test noise-order "the shorter run is taken when it belongs to the second cycle" -body {
    set waveform [noise_waveform noise_order 2.2 2.0 -0.001 {0.202 0.198 0.198 0.202}]
    noise_agrees [comparator::noise $waveform {100e-9 115.5e-9} {193.75e-9 209.25e-9} 27]
} -result {1 1 1 1 1}

test noise-node-sense "nodes that part the other way for the same inputs give the same noise" -body {
    set waveform [noise_waveform noise_sense 2.0 2.2 -0.001 {0.198 0.202 0.202 0.198}]
    noise_agrees [comparator::noise $waveform {100e-9 115.5e-9} {193.75e-9 209.25e-9} 27]
} -result {1 1 1 1 1}

test noise-flat "nodes that do not rise fail" -body {
    set waveform [noise_waveform noise_flat 2.0 2.2 -0.001 {0 0 0 0}]
    comparator::noise $waveform {100e-9 115.5e-9} {193.75e-9 209.25e-9} 27
} -returnCodes error -match glob -result {noise: the integrating nodes did not rise *}

test noise-equal-inputs "two cycles at the same input give no gain and fail" -body {
    set waveform [noise_waveform noise_equal 2.0 2.2 0.001 {0.202 0.198 0.198 0.202}]
    comparator::noise $waveform {100e-9 115.5e-9} {193.75e-9 209.25e-9} 27
} -returnCodes error -match glob -result {*}

# FIGURES
# A whole bench waveform of 118 cycles, as benches/comparator.sp runs it.
# CLK rises 78.175 ns into each cycle and falls 93.8 ns into it. Each block
# of 17 searches around its own threshold, so the last two of the first 15
# inputs sit 2 uV either side of it, and the 16th and 17th are 0.117
# mV above and below. Cycles 15 and 16 of the 0.6 V and 0 V blocks leave
# reset and decide at the times given, with nodes of gain 4 and 3.
set full {
    thresholds {0.05e-3 0.15e-3 0.01e-3 -0.04e-3 0.10e-3 -0.02e-3}
    standing {1e-6 1e-6 1e-6 2e-6 1e-6 1e-6}
    steps {-16 8 -4 2 -1 0.5 -0.25 0.125 -0.0625 0.03125 -0.015625 0.0078125 -0.004 0.002 -0.002 0.117 -0.117}
    timing {0,15 {2.0 3.0} 0,16 {2.2 3.4} 5,15 {2.3 4.1} 5,16 {2.1 3.7}}
    gains {0 4 5 3}
    charge_levels {0.6 0.3 0.15 0.075 0.6 0.3 0.15 0.075}
    charge_capacitances {10e-15 12e-15 14e-15 16e-15 18e-15 20e-15 22e-15 24e-15}
}

proc full_waveform {name {cycles 118} {swapped {}}} {
    global full
    dict with full {}
    set period 93.75
    set levels {0.6 0.3 0.15 0.075 0.02 0}
    set tail 40e-6
    set slope 0.2

    set clk {0 0}
    set inp [list 0 [expr {0.6 + [lindex $thresholds 0] + [lindex $steps 0] * 1e-3}]]
    set inn {0 0.6}
    set outp {0 0}
    set outn {0 0}
    set dp {0 0}
    set dn {0 0}
    set supply {}
    set cg {0 0}
    set ammeter {0 0}
    set cs {0 0.9}
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {$k * $period}]
        set edge [expr {$start + 78.175}]
        set fall [expr {$start + 93.8}]
        lappend clk [expr {$start + 78.125}] 0 [expr {$start + 78.225}] 1.8 [expr {$start + 93.75}] 1.8 [expr {$start + 93.85}] 0

        set standing_current 1e-6
        set level 0
        set input 0
        set decision 1
        set b [expr {$k / 17}]
        set j [expr {$k % 17}]
        if {$k < 102} {
            set standing_current [lindex $standing $b]
            set level [lindex $levels $b]
            set step [expr {[lindex $steps $j] * 1e-3}]
            set input [expr {[lindex $thresholds $b] + $step}]
            set decision [expr {$step > 0 ? 1 : -1}]
        }
        if {"$b,$j" in $swapped} {
            set decision [expr {-$decision}]
        }
        if {$k > 0} {
            lappend inp [expr {$start + 1}] [lindex $inp end] [expr {$start + 2}] [expr {$level + $input}]
            lappend inn [expr {$start + 1}] [lindex $inn end] [expr {$start + 2}] $level
        }

        # Outputs
        lassign {1.0 2.0} run decided
        if {[dict exists $timing $b,$j]} {
            lassign [dict get $timing $b,$j] run decided
        }
        set ramp [expr {($decided - $run) / 0.89}]
        set from [expr {$edge + $run - 0.01 * $ramp}]
        lappend [expr {$decision > 0 ? "outp" : "outn"}] $from 0 [expr {$from + $ramp}] 1.8 [expr {$start + 93.9}] 1.8 [expr {$start + 94.1}] 0

        # Integrating nodes
        if {[dict exists $gains $b] && $j >= 15} {
            set run [expr {min([lindex [dict get $timing $b,15] 0], [lindex [dict get $timing $b,16] 0])}]
            set spread [expr {2 * [dict get $gains $b] * [lindex $steps $j] * 1e-3 / $run}]
            foreach name {dp dn} sign {1 -1} {
                set top [expr {5 * ($slope + $sign * $spread / 2)}]
                lappend $name $edge 0 [expr {$edge + 5}] $top [expr {$start + 93.9}] $top [expr {$start + 94.1}] 0
            }
        }

        # Common source, high at 0.6 V and low at 0 V common mode
        set source [expr {$b == 0 ? 1.2 : ($b == 5 ? 0.7 : 0.9)}]
        lappend cs [expr {$start + 0.1}] $source [expr {$start + 93.6}] $source

        # Supply
        set drawn [expr {-$standing_current}]
        set running [expr {-$standing_current - $tail}]
        lappend supply $start $drawn [expr {$edge - 0.05}] $drawn [expr {$edge + 0.05}] $running \
            [expr {$edge + 2.95}] $running [expr {$edge + 3.05}] $drawn [expr {$start + $period - 0.02}] $drawn

        # C_G and the charge through A
        if {$k >= 103 && $k % 2 == 1} {
            set m [expr {($k - 103) / 2}]
            set charge_level [lindex $charge_levels $m]
            set current [expr {[lindex $charge_capacitances $m] * $charge_level / 14.8e-9}]
            lappend cg [expr {$edge - 26}] 0 [expr {$edge - 25}] $charge_level [expr {$edge - 15.1}] $charge_level \
                [expr {$edge - 0.3}] [expr {0.8 * $charge_level}] [expr {$edge + 10}] 0
            lappend ammeter [expr {$edge - 15.6}] 0 [expr {$edge - 15.2}] 3e-6 [expr {$edge - 15.1}] $current \
                [expr {$edge - 0.3}] $current [expr {$edge - 0.2}] 3e-6 [expr {$edge + 0.5}] 0
        }
    }
    set pieces [dict create v(clk) $clk v(vdda) [list 0 1.8 [expr {$cycles * $period + 5}] 1.8] v(inp) $inp v(inn) $inn \
        v(outp) $outp v(outn) $outn i(vsupply) $supply v(xdut.dp) $dp v(xdut.dn) $dn v(xdut.cs) $cs \
        v(cg) $cg i(vammeter) $ammeter]
    return [write_waveform $name $pieces]
}

proc full_figures {} {
    global full_figures
    if {![info exists full_figures]} {
        set full_figures [comparator::figures [full_waveform full] 27]
    }
    return $full_figures
}

# By hand: offsets as set, the span 0.15 - (-0.04) = 0.19 mV, the decision
# time 4.1 ns, the energy of the 2 uA block 1.8 V x (2 uA x 93.75 ns + 40 uA
# x 3 ns) = 553.5 fJ, and the noise of the gain-3 block with gm T = 3 x 40 uA
# / 0.2 V/ns = 0.6 pS.s, 135.71 uV at 27 C. The nodes rise at 0.2 V/ns, so at
# 0 V common mode the common source of 0.7 V stands 0.7 - 0.2 x 2.3 = 0.24 V
# above them when the later cycle's output leaves reset, and at 0.6 V the
# tail keeps 1.8 - 1.2 = 0.6 V.
test figures-hand "the figures of a whole synthetic waveform agree with the hand values" -body {
    set figures [full_figures]
    set offsets {}
    foreach level {0.6 0.3 0.15 0.075 0.02 0} threshold [dict get $full thresholds] {
        lassign [dict get $figures offsets $level] offset resolution
        lappend offsets [handcheck::within $offset $threshold 0 1e-12] [handcheck::within $resolution 4e-6 1e-6]
    }
    set noise [expr {sqrt(4 * 1.380649e-23 * 300.15 * 2.0 / 3.0 / (3 * 40e-6 / 0.2e9))}]
    set charges [lmap charge [dict get $figures charges] capacitance [dict get $full charge_capacitances] {
        handcheck::within $charge $capacitance 1e-6
    }]
    list $offsets [handcheck::within [dict get $figures offset_span] 0.19e-3 1e-6] \
        [handcheck::within [dict get $figures decision] 4.1e-9 1e-6] [handcheck::within [dict get $figures energy] 553.5e-15 1e-6] \
        [handcheck::within [dict get $figures noise] $noise 1e-6] $charges \
        [handcheck::within [dict get $figures headroom] 0.24 1e-6] [handcheck::within [dict get $figures tail] 0.6 1e-6]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1} 1 1 1 1 {1 1 1 1 1 1 1 1} 1 1}

test report-lines "the report prints every figure of the whole synthetic waveform in its unit" -body {
    set printed [handcheck::figures [comparator::report [full_figures]]]
    set resolutions [lmap value [handcheck::figure $printed resolution_uv] {handcheck::within $value 4.0 0 0.0006}]
    list [handcheck::figure $printed offset_mv] $resolutions [handcheck::figure $printed offset_span_mv] \
        [handcheck::figure $printed decision_ns] [handcheck::figure $printed energy_fj] \
        [handcheck::figure $printed noise_uv] [handcheck::figure $printed c_in_ff] \
        [handcheck::figure $printed headroom_mv] [handcheck::figure $printed tail_mv]
} -result {{0.050000 0.150000 0.010000 -0.040000 0.100000 -0.020000} {1 1 1 1 1 1} 0.190000 4.1000 553.500 135.71 {10.0000 12.0000 14.0000 16.0000 18.0000 20.0000 22.0000 24.0000} 240.0 600.0}

# The two timed cycles at 0 V exchanged: the smaller headroom now comes from
# the second cycle and must read the same.
test figures-headroom-order "the least headroom is found whichever timed cycle holds it" -body {
    global full
    set saved $full
    dict set full timing 5,15 {2.1 3.7}
    dict set full timing 5,16 {2.3 4.1}
    try {
        set figures [comparator::figures [full_waveform headroom_order] 27]
    } finally {
        set full $saved
    }
    handcheck::within [dict get $figures headroom] 0.24 1e-6
} -result 1

test window-no-takeover "a window whose outputs never leave reset fails" -body {
    set path [write_waveform window_flat {v(clk) {0 0 10 0 10.1 1.8 20 1.8} v(xdut.cs) 0.7}]
    comparator::window [comparator::read_waveform $path] 10.05e-9 19.9e-9
} -returnCodes error -match glob -result {undecided: no output left its reset level (0.018 V) after 10.05 ns}

test figures-edge-count "a waveform with 117 CLK cycles fails" -body {
    comparator::figures [full_waveform short 117] 27
} -returnCodes error -match glob -result {*: 117 rising and 117 falling CLK edges, expected 118 of each}

test figures-wrong-way "a decision 0.117 mV above the threshold that goes low fails" -body {
    comparator::figures [full_waveform swapped 118 {0,15}] 27
} -returnCodes error -result {the decision at +0.1170 mV from the threshold at 0.6 V went the other way}

test main-report "run as a script with -temp, it prints the report of its waveform" -body {
    set path [full_waveform main]
    expr {[exec tclsh [bench_helpers::path benches comparator.tcl] -temp 27 $path] eq [comparator::report [full_figures]]}
} -result 1

tcltest::cleanupTests
