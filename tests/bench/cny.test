source [file join [file dirname [info script]] helpers.tcl]
source [bench_helpers::path benches cny.tcl]
namespace import tcltest::test

# SYNTHETIC WAVEFORMS
# Tracking runs to 3.4 us and bit cycle i starts 31.25 ns before it plus
# i - 1 cycles of 93.75 ns, with Reset (G and A closed), Regeneration (S_Y
# closed) and Comparison (A closed, CLK high in its second half). A switch
# opens 2 ns before the next one on its node closes. At V(VREF) 1.024 V one
# LSB is 1 mV, so the levels below are given in LSB.
set clean [dict create vdda 1.8 vref 1.024 gain 0.85 offset -0.25 \
    shared {0 0.01 0.02 -0.005 0 0 0 0 0 0.01} \
    reset {0 0 0 0 -0.015 0.01 0 0 0 0} \
    deviations {0 0 0 0.03 -0.01 0 0 0 0 0} \
    sy_count 10 clk_count 10 clk_shift 0]

proc cycle_start {i} {
    return [expr {3400 - 31.25 + ($i - 1) * 93.75}]
}

# A control that starts low (0) or high (1) and toggles at each time in ns,
# with edges of 0.2 ns.
proc control {vdda start toggles} {
    set level [expr {$start * $vdda}]
    set points [list 0 $level]
    foreach t $toggles {
        set next [expr {$vdda - $level}]
        lappend points $t $level [expr {$t + 0.2}] $next
        set level $next
    }
    return $points
}

# Breakpoints {t_ns value ...} of every column for the given changes to the
# clean levels, and the levels themselves.
proc pieces {changes} {
    global clean
    set p [dict merge $clean $changes]
    dict with p {}
    set lsb [expr {$vref / 1024.0}]

    set g {}
    set a {}
    set sy {}
    set clk {}
    for {set i 1} {$i <= 11} {incr i} {
        set s [cycle_start $i]
        if {$i <= 10} {
            lappend g [expr {$s + 29.25}]
            if {$i < 10} {
                lappend g [expr {$s + 93.75}]
            }
            lappend a [expr {$s + 29.25}] [expr {$s + 62.5}]
        }
        if {$i <= $sy_count} {
            lappend sy [expr {$s + 31.25}] [expr {$s + 60.5}]
        }
        if {$i <= $clk_count} {
            lappend clk [expr {$s + 78.125 + $clk_shift}] [expr {$s + 93.55}]
        }
    }

    set minus {}
    set vr [list 0 [expr {$vref + $offset * $lsb}]]
    set vg [list 0 [expr {[lindex $reset 0] * $lsb}]]
    set vm $vg
    for {set i 1} {$i <= 10} {incr i} {
        set s [cycle_start $i]
        set half [expr {$vref / 2.0 ** $i}]
        set level [expr {$gain * $half + [lindex $deviations $i-1] * $lsb}]
        set floor [expr {[lindex $reset $i-1] * $lsb}]
        if {$i > 1} {
            lappend vg [expr {$s + 1}] [lindex $minus end]
            lappend vm [expr {$s + 1}] [lindex $minus end]
        }
        lappend vr [expr {$s + 31.5}] [lindex $vr end] [expr {$s + 45}] [expr {$half + [lindex $shared $i-1] * $lsb}]
        lappend vg [expr {$s + 10}] $floor [expr {$s + 31.5}] $floor [expr {$s + 45}] $half \
            [expr {$s + 62.8}] $half [expr {$s + 70}] $level
        lappend vm [expr {$s + 10}] $floor [expr {$s + 62.8}] $floor [expr {$s + 70}] $level
        lappend minus $level
    }
    set end [expr {[cycle_start 12] + 10}]
    set pieces [dict create v(vr) $vr v(vg) $vg v(vm) $vm v(vref) [list 0 $vref $end $vref] \
        v(vdda) [list 0 $vdda $end $vdda] v(r_b) [control $vdda 0 {3398}] v(g_en) [control $vdda 1 $g] \
        v(sy_en) [control $vdda 0 $sy] v(a_en) [control $vdda 1 $a] v(clk) [control $vdda 0 $clk]]
    return [list $pieces $minus]
}

# Linear between breakpoints, held beyond the last.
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

# A wrdata file of the given columns, cny's own by default.
proc write_waveform {name changes {columns ""}} {
    if {$columns eq ""} {
        set columns $cny::columns
    }
    set pieces [lindex [pieces $changes] 0]
    set times {}
    dict for {column points} $pieces {
        lappend times {*}[lmap {t value} $points {format %.5f $t}]
    }
    set times [lsort -real -unique $times]
    set table {}
    foreach column $columns {
        if {$column eq "time"} {
            lappend table [lmap t $times {expr {$t * 1e-9}}]
        } elseif {[dict exists $pieces $column]} {
            lappend table [sample [dict get $pieces $column] $times]
        } else {
            lappend table [lrepeat [llength $times] 0.0]
        }
    }
    set lines [list [join [lmap column $columns {format " %-17s" $column}] ""]]
    for {set row 0} {$row < [llength $times]} {incr row} {
        lappend lines [join [lmap column $table {format "% .10e " [lindex $column $row]}] ""]
    }
    set path [file join [bench_helpers::workdir $name] cny.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# NETLISTS
# An extracted netlist with the comparator before cny, each given its own
# extra cards.
proc write_netlist {name cards {comparator_cards ""}} {
    set text [join [list "* sar_adc, extracted by Magic" \
        ".subckt comparator INP INN CLK OUTP OUTN IBIAS VDDA VSS" \
        "X0 dp INP cs cs sky130_fd_pr__pfet_01v8 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.26" \
        {*}$comparator_cards \
        "Cw0 CLK IBIAS 2.0115e-16" \
        ".ends comparator" \
        ".subckt cny VREF VR VG VM R_B G_EN SY_EN A_EN CLK IBIAS VDDA VSS" \
        "X0 VR R_B VREF VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15" \
        "X1 VM VREF CLK outp outn IBIAS VDDA VSS comparator" \
        {*}$cards \
        ".ends cny" ""] \n]
    return [bench_helpers::write $name.spice $text]
}

set coupled {{Cw3 VR VG 2.01e-16} {Cw7 vg vr 1.0e-16} {Cw8 VR VSS 3.2e-15} {Cw9 VG VM 4.5e-16}}

proc figures {name changes {cards ""}} {
    global coupled
    if {$cards eq ""} {
        set cards $coupled
    }
    return [cny::figures [write_waveform $name $changes] [write_netlist $name $cards]]
}

proc printed {figures name} {
    return [handcheck::figure [handcheck::figures [cny::report $figures]] $name]
}

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# CLEAN
# By hand: levels as set, and V_minus(i) = 0.85 x 1024 / 2^i mV plus the
# level's deviation, so gain_y is 0.85 and level 4 is out by 0.03 LSB.
test figures-clean "every figure of a clean waveform reads the level put in" -body {
    global clean
    set figures [figures clean {}]
    set minus [lmap value [lindex [pieces {}] 1] {format %.6f [expr {$value * 1e3}]}]
    list [handcheck::within [dict get $figures level] -0.25 1e-9] \
        [handcheck::within [dict get $figures settle] 0.02 1e-9] \
        [expr {[lmap value [dict get $figures minus] {format %.6f [expr {$value * 1e3}]}] eq $minus}] \
        [handcheck::within [dict get $figures gain] 0.85 1e-9] \
        [handcheck::within [dict get $figures halving] 0.03 1e-6] [dict get $figures halving_level] \
        [handcheck::within [dict get $figures coupling] 0.301e-15 1e-9]
} -result {1 1 1 1 1 4 1}

test report-clean "the report prints each figure once in its unit and V_minus for every level in order" -body {
    set figures [figures report {}]
    set printed [handcheck::figures [cny::report $figures]]
    list [dict keys $printed] [handcheck::figure $printed c_r_level_lsb] [handcheck::figure $printed settle_lsb] \
        [handcheck::figure $printed v_minus_mv] [handcheck::figure $printed gain_y] \
        [handcheck::figure $printed halving_block_lsb] [handcheck::figure $printed halving_level] \
        [handcheck::figure $printed vr_vg_coupling_ff]
} -result {{c_r_level_lsb settle_lsb v_minus_mv gain_y halving_block_lsb halving_level vr_vg_coupling_ff} -0.2500 0.0200 {435.2000 217.6000 108.8000 54.4300 27.1900 13.6000 6.8000 3.4000 1.7000 0.8500} 0.850000 0.03000 4 0.3010}

test instants-clean "the instants are read where each control leaves its rail by 0.1 % of VDDA" -body {
    set instants [cny::instants [cny::read_waveform [write_waveform instants {}]]]
    set s [cycle_start 1]
    lmap key {sy_close sy_open g_open a_close clk} offset {31.2502 60.5002 29.2502 62.5002 78.1252} {
        handcheck::within [lindex [dict get $instants $key] 0] [expr {($s + $offset) * 1e-9}] 1e-9
    }
} -result {1 1 1 1 1}

# HALVING
proc halving_at {name level deviation} {
    set deviations [lrepeat 10 0]
    lset deviations $level-1 $deviation
    return [printed [figures $name [dict create deviations $deviations]] halving_block_lsb]
}

test halving-limits "halving errors just past and just under 0.06 and 0.09 LSB print as such" -body {
    set past [list [halving_at past_low 5 0.0605] [halving_at past_high 6 -0.0905]]
    set under [list [halving_at under_low 5 -0.0595] [halving_at under_high 6 0.0895]]
    list $past [expr {[lindex $past 0] > 0.06 && [lindex $past 1] > 0.09}] \
        $under [expr {[lindex $under 0] < 0.06 && [lindex $under 1] < 0.09}]
} -result {{0.06050 0.09050} 1 {0.05950 0.08950} 1}

test halving-where "the largest level error is found at level 2 and at level 9, whichever holds it" -body {
    set early [figures early {deviations {0 0.05 0 0 0 0 0 0 0.03 0}}]
    set late [figures late {deviations {0 0.03 0 0 0 0 0 0 -0.05 0}}]
    list [printed $early halving_block_lsb] [printed $early halving_level] \
        [printed $late halving_block_lsb] [printed $late halving_level]
} -result {0.05000 2 0.05000 9}

test halving-gain "a first level off its half moves gain_y, and the others are held against that gain" -body {
    set figures [figures gain {deviations {0.2 0 0 0 0 0 0 0 0 0}}]
    set gain [expr {0.85 + 0.2e-3 / 0.512}]
    set worst [expr {abs(0.85 - $gain) * 0.256 / 1e-3}]
    list [handcheck::within [dict get $figures gain] $gain 1e-9] \
        [handcheck::within [dict get $figures halving] $worst 1e-6] [dict get $figures halving_level]
} -result {1 1 2}

# SETTLING
test settle-shared "the larger term at an S_Y opening is taken" -body {
    printed [figures settle_shared {shared {0 0 0 0 0 -0.04 0 0 0 0} reset {0 0.03 0 0 0 0 0 0 0 0}}] settle_lsb
} -result 0.0400

test settle-reset "the larger term at a G opening is taken" -body {
    printed [figures settle_reset {shared {0 0 0 0.03 0 0 0 0 0 0} reset {0 0 0 0 0 0 -0.045 0 0 0}}] settle_lsb
} -result 0.0450

# C_R LEVEL
test c-r-level-sign "C_R below and above V(VREF) reads negative and positive" -body {
    list [printed [figures below {offset -0.3}] c_r_level_lsb] [printed [figures above {offset 0.12}] c_r_level_lsb]
} -result {-0.3000 0.1200}

# COUPLING
test coupling-sum "two capacitors between VR and VG, one written vg vr, add up" -body {
    list [format %.4f [expr {[cny::coupling [write_netlist sum $coupled]] * 1e15}]] \
        [format %.4f [expr {[cny::coupling [write_netlist under {{Cw3 VR VG 1.99e-16} {Cw7 VG VR 1e-16}}]] * 1e15}]]
} -result {0.3010 0.2990}

test coupling-other-cell "a capacitor between VR and VG in the comparator does not count" -body {
    format %.4f [expr {[cny::coupling [write_netlist other $coupled {{Cw1 VR VG 5e-15}}]] * 1e15}]
} -result 0.3010

test coupling-suffix "values with scale suffixes read in farads" -body {
    list [format %.4f [expr {[cny::coupling [write_netlist suffix {{Cw3 VR VG 0.2f} {Cw7 VG VR 0.000101p}}]] * 1e15}]] \
        [lmap value {0.2f 0.2fF 1.5p 2n 3U 4m 5e-15 .5e-15 +1.0} {format %.6g [cny::farads $value]}]
} -result {0.3010 {2e-16 2e-16 1.5e-12 2e-09 3e-06 0.004 5e-15 5e-16 1}}

test coupling-none "a cny with capacitors but none between VR and VG reads 0" -body {
    cny::coupling [write_netlist no_coupling {{Cw8 VR VSS 3.2e-15}}]
} -result 0.0

# FAILURES
proc good_netlist {} {
    global coupled
    return [write_netlist good $coupled]
}

test fail-clk-count "nine CLK edges fail and name the count" -body {
    cny::figures [write_waveform nine_clk {clk_count 9}] [good_netlist]
} -returnCodes error -result {9 CLK edges (CLK rising), expected 10}

test fail-sy-count "eleven S_Y closings fail and name the count" -body {
    cny::figures [write_waveform eleven_sy {sy_count 11}] [good_netlist]
} -returnCodes error -result {11 S_Y closings (SY_EN rising), expected 10}

test fail-order "a CLK edge before A closes fails" -body {
    cny::figures [write_waveform early_clk {clk_shift -40}] [good_netlist]
} -returnCodes error -result {cycle 1 out of order: S_Y closes at 3400.000 ns, A at 3431.250 ns and CLK rises at 3406.875 ns}

test fail-garbled "a garbled number fails and names the line" -body {
    set path [write_waveform garbled {}]
    set lines [split [bench_helpers::read_file $path] \n]
    lset lines 5 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 5] {\11.02x4e+00}]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    cny::figures $path [good_netlist]
} -returnCodes error -match glob -result {*garbled/cny.txt: garbled line 6: *1.02x4e+00*}

test fail-short-row "a row with a number missing fails" -body {
    set path [write_waveform short_row {}]
    set lines [split [bench_helpers::read_file $path] \n]
    lset lines 3 [regsub {\S+\s*$} [lindex $lines 3] ""]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    cny::figures $path [good_netlist]
} -returnCodes error -match glob -result {*short_row/cny.txt: garbled line 4: *}

test fail-missing-column "a header without v(clk) fails" -body {
    cny::figures [write_waveform no_clk {} [lrange $cny::columns 0 end-1]] [good_netlist]
} -returnCodes error -match glob -result {*no_clk/cny.txt: no column v(clk) in the header}

test fail-extra-column "a header with a column too many fails" -body {
    cny::figures [write_waveform extra {} [list {*}$cny::columns v(x)]] [good_netlist]
} -returnCodes error -match glob -result {*extra/cny.txt: extra column v(x) in the header}

test fail-column-order "a header with two columns exchanged fails" -body {
    set columns [lreplace $cny::columns 1 2 v(vg) v(vr)]
    cny::figures [write_waveform exchanged {} $columns] [good_netlist]
} -returnCodes error -match glob -result {*exchanged/cny.txt: the header reads 'time v(vg) v(vr) *' instead of 'time v(vr) v(vg) *'}

test fail-empty "an empty file fails" -body {
    cny::figures [bench_helpers::write cny.txt ""] [good_netlist]
} -returnCodes error -match glob -result {*cny.txt: no column time in the header}

test fail-no-subckt "a netlist without .subckt cny fails" -body {
    set path [bench_helpers::write no_cny.spice ".subckt comparator INP INN\nCw0 VR VG 1e-16\n.ends comparator\n"]
    cny::coupling $path
} -returnCodes error -match glob -result {*no_cny.spice: no subcircuit cny}

test fail-no-ends "a cny subcircuit without .ends fails, also when another subcircuit follows" -body {
    set last [bench_helpers::write last.spice ".subckt cny VR VG\nCw0 VR VG 1e-16\n"]
    set followed [bench_helpers::write followed.spice ".subckt cny VR VG\nCw0 VR VG 1e-16\n.subckt comparator INP\n.ends comparator\n"]
    list [failure {cny::coupling $last}] [failure {cny::coupling $followed}]
} -match glob -result {{1 {*last.spice: subcircuit cny has no .ends}} {1 {*followed.spice: subcircuit cny has no .ends}}}

test fail-garbled-capacitor "a capacitor value that cannot be read fails and names the card" -body {
    lmap value {4.1x6e-16 1meg abc {}} {
        lindex [failure {cny::coupling [write_netlist garbled_cap [list {Cw3 VR VG 2.01e-16} "Cw7 VG VR $value"]]}] 1
    }
} -match glob -result {{*garbled_cap.spice: capacitor not read: Cw7 VG VR 4.1x6e-16} {*: capacitor not read: Cw7 VG VR 1meg} {*: capacitor not read: Cw7 VG VR abc} {*: capacitor not read: Cw7 VG VR}}

test fail-no-capacitor "a cny subcircuit without any capacitor fails" -body {
    cny::coupling [write_netlist bare {}]
} -returnCodes error -match glob -result {*bare.spice: subcircuit cny holds no capacitor, so it was extracted without parasitics}

# MAIN
test main-report "run as a script, it prints the report of its waveform and netlist" -body {
    set path [write_waveform main {}]
    set netlist [good_netlist]
    expr {[exec tclsh [bench_helpers::path benches cny.tcl] -waveform $path -netlist $netlist]
        eq [cny::report [cny::figures $path $netlist]]}
} -result 1

test main-failure "run as a script on a bad file, it prints nothing, says why on stderr and exits 1" -body {
    set path [write_waveform main_bad {clk_count 9}]
    set errors [file join [file dirname $path] stderr.txt]
    set status [catch {exec tclsh [bench_helpers::path benches cny.tcl] -waveform $path -netlist [good_netlist] 2> $errors} output]
    list $status [lindex $::errorCode 0] [lindex $::errorCode 2] $output [string trim [bench_helpers::read_file $errors]]
} -result {1 CHILDSTATUS 1 {child process exited abnormally} {cny: 9 CLK edges (CLK rising), expected 10}}

test main-signoff "with SIGNOFF_DIR and SIGNOFF_NETLIST, it reads cny.txt and the netlist from them" -body {
    set path [write_waveform main_signoff {offset 0.5}]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file dirname $path]
    set ::env(SIGNOFF_NETLIST) [good_netlist]
    try {
        set output [exec tclsh [bench_helpers::path benches cny.tcl]]
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_NETLIST)
        array set ::env $saved
    }
    handcheck::figure [handcheck::figures $output] c_r_level_lsb
} -result 0.5000

tcltest::cleanupTests
