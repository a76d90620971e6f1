source [file join [file dirname [info script]] helpers.tcl]
source [bench_helpers::path benches comparator.tcl]
namespace import tcltest::test

# The offset that the comparator bench's search finds at 0.3 V common mode
# is held against a second simulation of the same extracted comparator, a
# staircase of 1 uV a bit cycle whose first flip brackets the threshold.
# Both run at tt, 27 C and 1.8 V.
set netlist {build extracted comparator.spice}
set level 0.3
set step 1e-6

# The threshold that a staircase's first flip brackets, as {threshold
# width}, from the decisions of cycles 1 on.
proc ramp_threshold {waveform} {
    set vdd [lindex [dict get $waveform v(vdda)] 0]
    set edges [comparator::crossings $waveform v(clk) [expr {$vdd / 2.0}] rise]
    set falls [comparator::crossings $waveform v(clk) [expr {$vdd / 2.0}] fall]
    set previous ""
    foreach edge [lrange $edges 1 end] fall [lrange $falls 1 end] {
        if {$fall eq ""} {
            break
        }
        set input [comparator::input_at $waveform $edge]
        set decision [comparator::decision $waveform $fall]
        if {$previous ne "" && $decision != [lindex $previous 1]} {
            set before [lindex $previous 0]
            return [list [expr {($before + $input) / 2.0}] [expr {abs($input - $before)}]]
        }
        set previous [list $input $decision]
    }
    error "the staircase never flipped the decision"
}

test ramp-threshold-flip "a staircase's first flip brackets the threshold" -body {
    set dir [bench_helpers::workdir ramp_case]
    set path [file join $dir comparator.txt]
    set channel [open $path w]
    puts $channel "time v(clk) v(vdda) v(inp) v(inn) v(outp) v(outn) i(vsupply) v(xdut.dp) v(xdut.dn) v(xdut.cs) i(vammeter) v(cg)"
    foreach {k inp high} {0 0.300 0 1 0.301 0 2 0.302 1 3 0.303 1} {
        set t0 [expr {$k * 10e-9}]
        foreach {dt clk} {0 0 4e-9 0 4.1e-9 1.8 5e-9 1.8 8e-9 1.8 8.1e-9 0} {
            set outp [expr {$high && $dt >= 5e-9 && $dt < 8.1e-9 ? 1.8 : 0.0}]
            set outn [expr {!$high && $dt >= 5e-9 && $dt < 8.1e-9 ? 1.8 : 0.0}]
            puts $channel [join [list [expr {$t0 + $dt}] $clk 1.8 $inp 0.3 $outp $outn 0 0 0 0 0 0] " "]
        }
    }
    close $channel
    lassign [ramp_threshold [comparator::read_waveform $path]] threshold width
    list [format %.4f [expr {$threshold * 1e3}]] [format %.4f [expr {$width * 1e3}]]
} -result {1.5000 1.0000}

test ramp-agrees-with-search "the search's offset at 0.3 V lies within its resolution and one step of the staircase's" -body {
    set dir [bench_helpers::workdir comparator_search]
    handcheck::run_deck [bench_helpers::path benches comparator.sp] [bench_helpers::path {*}$netlist] $dir
    set waveform [comparator::read_waveform [file join $dir comparator.txt]]
    set figures [comparator::figures [file join $dir comparator.txt] 27]
    lassign [dict get $figures offsets $level] offset resolution

    # The staircase starts 30 uV below the threshold, from the INN level that
    # the search saw at its last decision.
    set vdd [lindex [dict get $waveform v(vdda)] 0]
    set edges [comparator::crossings $waveform v(clk) [expr {$vdd / 2.0}] rise]
    set last [lindex $edges [expr {[lsearch $comparator::levels $level] * $comparator::block + $comparator::searched - 1}]]
    set inn [comparator::value_at $waveform v(inn) [expr {$last - $comparator::input_before}]]
    set start [expr {$offset - 30e-6 - ($level - $inn)}]

    set dir [bench_helpers::workdir comparator_ramp]
    handcheck::run_deck [bench_helpers::path tests cases comparator_ramp.sp] [bench_helpers::path {*}$netlist] $dir 1.8 \
        [dict create LEVEL $level START $start STEP $step]
    lassign [ramp_threshold [comparator::read_waveform [file join $dir comparator.txt]]] threshold width
    set difference [expr {abs($threshold - $offset)}]
    if {$difference > $resolution + $width} {
        return "the staircase flips at [format %.2f [expr {$threshold * 1e6}]] uV and the search found [format %.2f [expr {$offset * 1e6}]] uV within [format %.2f [expr {$resolution * 1e6}]] uV"
    }
    return agrees
} -result agrees

tcltest::cleanupTests
