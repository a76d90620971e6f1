# Figures of the comparator bench from its waveform file, which signoff
# reads after each run of benches/comparator.sp.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval comparator {
    namespace import ::waveform::locate ::waveform::value_at ::waveform::crossings
    variable period 93.75e-9
    variable levels {0.6 0.3 0.15 0.075 0.02 0}
    variable block 17
    variable searched 15
    variable timed_levels {0.6 0}
    variable charge_levels {0.6 0.3 0.15 0.075}
    variable charge_after {0.6 0}
    variable columns {time v(clk) v(vdda) v(inp) v(inn) v(outp) v(outn) i(vsupply)
        v(xdut.dp) v(xdut.dn) v(xdut.cs) i(vammeter) v(cg)}
    variable input_before 0.3e-9      ;# input read this long before the CLK edge
    variable decision_before 0.6e-9   ;# decision read this long before CLK falls
    variable rail 0.9                 ;# share of VDDA that a decided output reaches
    variable charge_from 15.1e-9      ;# A closes 13.6 ns before the CLK edge
    variable charge_to 0.3e-9
    variable boltzmann 1.380649e-23
    variable start_share 0.01        ;# an output this far up has left reset
}

# WAVEFORM
proc comparator::read_waveform {path} {
    variable columns
    return [waveform::read_waveform $path $columns]
}

# Trapezoidal integral of a column, or of the product of two, from t1 to t2,
# over the window's samples only.
proc comparator::integral {waveform name t1 t2 {factor ""}} {
    set times [dict get $waveform time]
    set start [locate $times $t1]
    set stop [expr {min([locate $times $t2] + 1, [llength $times] - 1)}]
    set values [lrange [dict get $waveform $name] $start $stop]
    if {$factor ne ""} {
        set values [lmap v $values w [lrange [dict get $waveform $factor] $start $stop] {expr {$v * $w}}]
    }
    set times [lrange $times $start $stop]
    set window [dict create time $times value $values]
    set points [list [list $t1 [value_at $window value $t1]]]
    for {set i [expr {[locate $times $t1] + 1}]} {$i <= [locate $times $t2]} {incr i} {
        lappend points [list [lindex $times $i] [lindex $values $i]]
    }
    lappend points [list $t2 [value_at $window value $t2]]
    set sum 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta va
        lassign $b tb vb
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return $sum
}

# SEARCH
# The threshold between the largest input decided low (-1) and the smallest
# decided high (+1), as {offset resolution}. Decisions that do not bracket
# one threshold leave it undecided.
proc comparator::threshold {decisions} {
    set low -Inf
    set high Inf
    foreach pair $decisions {
        lassign $pair input decision
        if {![string is double -strict $input] || $decision ni {-1 1}} {
            error "decision '$pair' is not an input in V and -1 or 1"
        }
        if {$decision > 0} {
            set high [expr {min($high, $input)}]
        } else {
            set low [expr {max($low, $input)}]
        }
    }
    if {$low == -Inf || $high == Inf} {
        error "undecided: every decision went one way ([llength $decisions] decisions)"
    }
    if {$low >= $high} {
        error "undecided: an input of [format %.4f [expr {$low * 1e3}]] mV was decided low above one of [format %.4f [expr {$high * 1e3}]] mV decided high"
    }
    return [list [expr {($low + $high) / 2.0}] [expr {$high - $low}]]
}

proc comparator::span {offsets} {
    if {[llength $offsets] < 2} {
        error "a span needs two offsets or more, got [llength $offsets]"
    }
    foreach offset $offsets {
        if {![string is double -strict $offset]} {
            error "offset '$offset' is not a number"
        }
    }
    return [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}]
}

# DECISIONS
# The decision of the latch just before CLK falls: 1 for OUTP, -1 for OUTN.
proc comparator::decision {waveform fall} {
    variable decision_before
    variable rail
    set t [expr {$fall - $decision_before}]
    set vdd [value_at $waveform v(vdda) $t]
    set p [value_at $waveform v(outp) $t]
    set n [value_at $waveform v(outn) $t]
    if {abs($p - $n) < $rail * $vdd} {
        error "undecided: OUTP [format %.3f $p] V and OUTN [format %.3f $n] V at [format %.2f [expr {$t * 1e9}]] ns"
    }
    return [expr {$p > $n ? 1 : -1}]
}

proc comparator::input_at {waveform edge} {
    variable input_before
    set t [expr {$edge - $input_before}]
    return [expr {[value_at $waveform v(inp) $t] - [value_at $waveform v(inn) $t]}]
}

# The first time between a CLK edge and its fall that either output rises
# through a share of VDDA, or an error that says which event never came.
proc comparator::first_rise {waveform edge fall share missing} {
    set vdd [value_at $waveform v(vdda) $edge]
    set times {}
    foreach name {v(outp) v(outn)} {
        lappend times {*}[crossings $waveform $name [expr {$share * $vdd}] rise $edge $fall]
    }
    if {[llength $times] == 0} {
        error "undecided: no output [format $missing [expr {$share * $vdd}] [expr {$edge * 1e9}]]"
    }
    return [tcl::mathfunc::min {*}$times]
}

# The time from the CLK edge until the rising output reaches the rail share
# of VDDA.
proc comparator::decision_time {waveform edge fall} {
    variable rail
    set reached [first_rise $waveform $edge $fall $rail "reached %.2f V between %.2f ns and CLK's fall"]
    return [expr {$reached - $edge}]
}

# ESTIMATES
# Energy drawn from VDDA over one bit cycle that ends as CLK falls.
proc comparator::cycle_energy {waveform fall} {
    variable period
    return [expr {-[integral $waveform i(vsupply) [expr {$fall - $period}] $fall v(vdda)]}]
}

# Input-referred noise of the integrating stage, from its two nodes. Each
# input device adds a current noise of 4 k T (2/3) gm, integrated over the
# time T that the stage runs before the latch leaves reset, against the
# signal charge gm T, so v^2 = 4 k T (2/3) / (gm T). gm T is (gm/I) C V, with
# gm/I the differential gain of the nodes over their common rise halfway
# through, C one node's capacitance (the tail current over twice the common
# slope, read in the second quarter of the time) and V the common rise at the
# end. The standing current that flows before CLK rises is taken off the
# tail current, so C and gm T come out low and the noise high.
proc comparator::noise {waveform high low temperature} {
    variable boltzmann
    lassign $high edge_h fall_h
    lassign $low edge_l fall_l
    set runs {}
    foreach edge [list $edge_h $edge_l] fall [list $fall_h $fall_l] {
        lappend runs [expr {[takeover $waveform $edge $fall] - $edge}]
    }
    set time [tcl::mathfunc::min {*}$runs]

    set differences {}
    set inputs {}
    set middles {}
    set ends {}
    foreach edge [list $edge_h $edge_l] {
        set t [expr {$edge + 0.5 * $time}]
        lappend differences [expr {[value_at $waveform v(xdut.dp) $t] - [value_at $waveform v(xdut.dn) $t]}]
        lappend middles [common $waveform $t]
        lappend ends [common $waveform [expr {$edge + $time}]]
        lappend inputs [input_at $waveform $edge]
    }
    set step [expr {[lindex $inputs 0] - [lindex $inputs 1]}]
    if {$step == 0} {
        error "noise: both cycles had the same input, so the gain is undecided"
    }
    set gain [expr {abs(([lindex $differences 0] - [lindex $differences 1]) / $step)}]
    set middle [expr {([lindex $middles 0] + [lindex $middles 1]) / 2.0}]
    set rise [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]

    set t1 [expr {$edge_h + 0.25 * $time}]
    set t2 [expr {$edge_h + 0.5 * $time}]
    set slope [expr {([common $waveform $t2] - [common $waveform $t1]) / ($t2 - $t1)}]
    set during [expr {-[integral $waveform i(vsupply) $t1 $t2] / ($t2 - $t1)}]
    set before [expr {-[integral $waveform i(vsupply) [expr {$edge_h - 6e-9}] [expr {$edge_h - 1e-9}]] / 5e-9}]
    set tail [expr {$during - $before}]
    if {$slope <= 0 || $tail <= 0 || $gain <= 0 || $middle <= 0 || $rise <= 0} {
        error "noise: the integrating nodes did not rise (slope $slope V/s, tail current $tail A, gain $gain)"
    }
    set capacitance [expr {$tail / (2.0 * $slope)}]
    set efficiency [expr {$gain / $middle}]
    set kelvin [expr {$temperature + 273.15}]
    set noise [expr {sqrt(4.0 * $boltzmann * $kelvin * 2.0 / 3.0 / ($efficiency * $capacitance * $rise))}]
    return [dict create noise $noise gm_over_i $efficiency capacitance $capacitance rise $rise time $time]
}

proc comparator::common {waveform t} {
    return [expr {([value_at $waveform v(xdut.dp) $t] + [value_at $waveform v(xdut.dn) $t]) / 2.0}]
}

# The instant after a CLK edge when the first output leaves its reset level,
# which ends the integration.
proc comparator::takeover {waveform edge fall} {
    variable start_share
    return [first_rise $waveform $edge $fall $start_share "left its reset level (%.3f V) after %.2f ns"]
}

# The pair's threshold window at the takeover: the common source above the
# integrating nodes (headroom, small at 0 V common mode) and VDDA above the
# common source (what the tail keeps, small at 0.6 V), as {headroom tail}.
proc comparator::window {waveform edge fall} {
    set t [takeover $waveform $edge $fall]
    set cs [value_at $waveform v(xdut.cs) $t]
    return [list [expr {$cs - [common $waveform $t]}] [expr {[value_at $waveform v(vdda) $t] - $cs}]]
}

# Charge drawn from C_G while A closes and before CLK rises, over the level
# that C_G held.
proc comparator::input_charge {waveform edge} {
    variable charge_from
    variable charge_to
    set t1 [expr {$edge - $charge_from}]
    set t2 [expr {$edge - $charge_to}]
    set level [value_at $waveform v(cg) $t1]
    if {$level <= 0} {
        error "C_G holds no level ([format %.4f $level] V) at [format %.2f [expr {$t1 * 1e9}]] ns, before A closes"
    }
    return [expr {[integral $waveform i(vammeter) $t1 $t2] / $level}]
}

# FIGURES
proc comparator::figures {path temperature} {
    variable levels
    variable block
    variable searched
    variable timed_levels
    variable charge_levels
    variable charge_after
    set waveform [read_waveform $path]
    set vdd [lindex [dict get $waveform v(vdda)] 0]
    set edges [crossings $waveform v(clk) [expr {$vdd / 2.0}] rise]
    set falls [crossings $waveform v(clk) [expr {$vdd / 2.0}] fall]
    set expected [expr {[llength $levels] * $block + 2 * [llength $charge_levels] * [llength $charge_after]}]
    if {[llength $edges] != $expected || [llength $falls] != $expected} {
        error "$path: [llength $edges] rising and [llength $falls] falling CLK edges, expected $expected of each"
    }

    set offsets {}
    set times {}
    set energies {}
    set noises {}
    foreach level $levels b [lsearch -all $levels *] {
        set first [expr {$b * $block}]
        set decisions {}
        set energy 0.0
        for {set k 0} {$k < $searched} {incr k} {
            set edge [lindex $edges $first+$k]
            set fall [lindex $falls $first+$k]
            lappend decisions [list [input_at $waveform $edge] [decision $waveform $fall]]
            set energy [expr {$energy + [cycle_energy $waveform $fall]}]
        }
        lassign [threshold $decisions] offset resolution
        lappend offsets $offset
        lappend energies [expr {$energy / $searched}]
        dict set found $level [list $offset $resolution]

        if {$level in $timed_levels} {
            set cycles {}
            foreach k [list $searched [expr {$searched + 1}]] sign {1 -1} {
                set edge [lindex $edges $first+$k]
                set fall [lindex $falls $first+$k]
                if {[decision $waveform $fall] != $sign} {
                    error "the decision at [format %+.4f [expr {([input_at $waveform $edge] - $offset) * 1e3}]] mV from the threshold at $level V went the other way"
                }
                lappend times [decision_time $waveform $edge $fall]
                lappend cycles [list $edge $fall]
            }
            lappend noises [dict get [noise $waveform {*}$cycles $temperature] noise]
            foreach cycle $cycles {
                lassign [window $waveform {*}$cycle] headroom tail
                dict lappend window $level [list $headroom $tail]
            }
        }
    }

    set charges {}
    set index [expr {[llength $levels] * $block}]
    foreach after $charge_after {
        foreach level $charge_levels {
            incr index
            lappend charges [input_charge $waveform [lindex $edges $index]]
            incr index
        }
    }
    set low [lindex $timed_levels end]
    set high [lindex $timed_levels 0]
    set headroom [tcl::mathfunc::min {*}[lmap pair [dict get $window $low] {lindex $pair 0}]]
    set tail [tcl::mathfunc::min {*}[lmap pair [dict get $window $high] {lindex $pair 1}]]
    return [dict create offsets $found offset_span [span $offsets] decision [tcl::mathfunc::max {*}$times] \
        energy [tcl::mathfunc::max {*}$energies] noise [tcl::mathfunc::max {*}$noises] charges $charges \
        headroom $headroom tail $tail]
}

proc comparator::report {figures} {
    set lines {}
    dict for {level found} [dict get $figures offsets] {
        lassign $found offset resolution
        lappend lines [format "offset_mv = %.6f" [expr {$offset * 1e3}]]
        lappend lines [format "resolution_uv = %.3f" [expr {$resolution * 1e6}]]
    }
    lappend lines [format "offset_span_mv = %.6f" [expr {[dict get $figures offset_span] * 1e3}]]
    lappend lines [format "decision_ns = %.4f" [expr {[dict get $figures decision] * 1e9}]]
    lappend lines [format "energy_fj = %.3f" [expr {[dict get $figures energy] * 1e15}]]
    lappend lines [format "noise_uv = %.2f" [expr {[dict get $figures noise] * 1e6}]]
    lappend lines [format "headroom_mv = %.1f" [expr {[dict get $figures headroom] * 1e3}]]
    lappend lines [format "tail_mv = %.1f" [expr {[dict get $figures tail] * 1e3}]]
    foreach charge [dict get $figures charges] {
        lappend lines [format "c_in_ff = %.4f" [expr {$charge * 1e15}]]
    }
    return [join $lines \n]
}

# Run as signoff's post script, which finds the waveform in SIGNOFF_DIR, or
# as tclsh benches/comparator.tcl [-temp C] [WAVEFORM].
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path comparator.txt
    if {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) comparator.txt]
    }
    set temperature ""
    if {[info exists env(SIGNOFF_TEMP)]} {
        set temperature $env(SIGNOFF_TEMP)
    }
    set arguments $argv
    if {[lindex $arguments 0] eq "-temp"} {
        set temperature [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh benches/comparator.tcl \[-temp C\] \[WAVEFORM\]"
        exit 1
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    }
    if {![string is double -strict $temperature]} {
        puts stderr "comparator: no temperature (SIGNOFF_TEMP or -temp), got '$temperature'"
        exit 1
    }
    if {[catch {puts [comparator::report [comparator::figures $path $temperature]]} message]} {
        puts stderr "comparator: $message"
        exit 1
    }
}
